* lf_phases and the wire loads of the switch gates, as in lf_core
xphase vdd 0 hold sr_on pump_on az az_b sx sx_b st st_b sr sr_b byp byp_b pump_en lf_phases
xwaz az 0 cparasitic c=8f
xwsx sx 0 cparasitic c=8f
xwst st 0 cparasitic c=8f
xwstb st_b 0 cparasitic c=8f
xwsr sr 0 cparasitic c=8f
xwsrb sr_b 0 cparasitic c=8f
xwbyp byp 0 cparasitic c=8f
xwbypb byp_b 0 cparasitic c=8f
