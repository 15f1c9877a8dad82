on-resistance of the loop switches
* S_az and S_x are read at 0.40 V, S_t and S_r at the worst point of 0.40 to 0.80 V, each with 1 mV across.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../cells/lf_autozero.spice
.include ../cells/lf_filter.spice
.param vdd=1.2 level=0.4

* supplies and gate levels through kit cells
vdd vdd 0 {vdd}
vhigh high_src 0 {vdd}
xbon on high_src vdd 0 sg13g2_buf_1
xboff off 0 vdd 0 sg13g2_buf_1

* S_az (n to vout) and S_x (x to vref), S_t idle
vaz_n az_n 0 {level}
vaz_out az_out 0 {level+1m}
vx_ref x_ref 0 {level}
vx_x x_x 0 {level+1m}
xaz1 vdd 0 x_x az_n az_out az_out x_ref on on on off lf_autozero

* S_t (vout to t), S_az and S_x open
vt_out t_out 0 {level}
vt_t t_t 0 {level+1m}
xaz2 vdd 0 t_x t_out t_out t_t t_x off off on off lf_autozero
vt_x t_x 0 0.4

* S_r (t' to t), rsel low
vr_t r_t 0 {level}
vr_tp r_tp 0 {level+1m}
xfilt vdd 0 r_x r_t r_tp off off on off off on lf_filter
vr_x r_x 0 0.4

.control
save vaz_out#branch vx_x#branch vt_t#branch vr_tp#branch

* S_az and S_x at 0.40 V
op
let ron = 1e-3 * 1m / abs(vaz_out#branch)
set ron_az = "$&ron"
let ron = 1e-3 * 1m / abs(vx_x#branch)
set ron_x = "$&ron"

* S_t and S_r over the control range
set ron_t = 0
set ron_r = 0
foreach point 0.4 0.5 0.55 0.6 0.65 0.7 0.8
  alterparam level = $point
  reset
  op
  let ron = 1e-3 * 1m / abs(vt_t#branch)
  if ron > $ron_t
    set ron_t = "$&ron"
  end
  let ron = 1e-3 * 1m / abs(vr_tp#branch)
  if ron > $ron_r
    set ron_r = "$&ron"
  end
end
echo "ron_az_kohm = $ron_az"
echo "ron_x_kohm = $ron_x"
echo "ron_t_kohm = $ron_t"
echo "ron_r_kohm = $ron_r"
.endc
.end
