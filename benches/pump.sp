* pump: charge-pump up/down mismatch, output resistance, idle and disabled leakage, DC

.param vdd=1.2 vout=0.4 isel=0
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include pump_fixture.spice

* hold up and dn low until the control section moves them
vup up_in 0 0
vdn dn_in 0 0

* measure
.include pump_measure.spice

.end
