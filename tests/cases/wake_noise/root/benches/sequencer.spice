* lf_sequencer_ams: test stand-in
.subckt lf_sequencer_ams a b
.ends lf_sequencer_ams
