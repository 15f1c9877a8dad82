gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, typical corner

.lib cornerMOSlv.lib mos_tt
.param lch=1u vds_sweep=0.3
.temp 25

vdn dn 0 {vds_sweep}
vgn gn 0 0.5
xn dn gn 0 0 sg13_lv_nmos w=1u l={lch} as=0.34p ad=0.34p ps=2.68u pd=2.68u

vsp sp 0 1.2
vdp dp 0 {1.2-vds_sweep}
vgp gp 0 0.7
xp dp gp sp sp sg13_lv_pmos w=1u l={lch} as=0.34p ad=0.34p ps=2.68u pd=2.68u

.control
foreach vds 0.15 0.3 0.6
alterparam vds_sweep = $vds
foreach len 0.13 0.2 0.3 0.5 0.75 1 1.5 2 3 4 6 8 10
  alterparam lch = {$len*1e-6}
  reset
  let vgs = 0.1
  while vgs < 1.201
    alter vgn dc = vgs
    alter vgp dc = 1.2 - vgs
    op
    echo "row nmos $len $vds $&vgs $&@n.xn.nsg13_lv_nmos[ids] $&@n.xn.nsg13_lv_nmos[gm] $&@n.xn.nsg13_lv_nmos[gds] $&@n.xn.nsg13_lv_nmos[cgg] $&@n.xn.nsg13_lv_nmos[vth]"
    echo "row pmos $len $vds $&vgs $&@n.xp.nsg13_lv_pmos[ids] $&@n.xp.nsg13_lv_pmos[gm] $&@n.xp.nsg13_lv_pmos[gds] $&@n.xp.nsg13_lv_pmos[cgg] $&@n.xp.nsg13_lv_pmos[vth]"
    let vgs = vgs + 0.02
  end
end
end
.endc
.end
