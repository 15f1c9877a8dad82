* rezero_ideal: three re-zero passes of known steps
* pump_on is low for 25 us after every 100 us, from 100 us on. vctrl steps by step1, step2 and step3
* mV inside the passes, and by 1 mV 1 us before each pass and 1 us after it, which must not count.
* ready falls for 1 us at tdip.

vsupply vdd 0 {vdd}
vpump pump_on 0 pulse({vdd} 0 100u 1n 1n 25u 125u)
vready ready 0 pwl(0 {vdd} {tdip} {vdd} {tdip+1n} 0 {tdip+1u} 0 {tdip+1u+1n} {vdd})
bstep vctrl stray v = 0.6 + 1m * ({step1} * u(time - 110u) + {step2} * u(time - 235u) + {step3} * u(time - 360u))
bstray stray 0 v = 1m * (u(time - 99u) + u(time - 126u) + u(time - 224u) + u(time - 251u) + u(time - 349u) + u(time - 376u))
.tran 10n {tstop} 0 100n

* measurement under test
.include ../../benches/rezero_measure.spice
