* Aging sign of delvto on the cell's own devices

.lib PDK_MODELS/cornerMOSlv.lib mos_tt

* pull-down and pull-up at the cell's sizes, drain 50 mV off the source
vgn gn 0 0
vdn dn 0 0.05
xn dn gn 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1
vgp gp 0 0
vdp dp 0 -0.05
xp dp gp 0 0 sg13_lv_pmos w=0.15u l=0.45u ng=1

.control
set num_threads=1

* measure both thresholds at the model's own delvto
dc vgn 0 1.2 0.0005
meas dc vtn_fresh find v(gn) when i(vdn)=-NMOS_CURRENT
dc vgp 0 -1.2 -0.0005
meas dc vtp_fresh find v(gp) when i(vdp)=PMOS_CURRENT

* shift each device and measure again
alter @n.xn.nsg13_lv_nmos[delvto] = NMOS_SHIFT
alter @n.xp.nsg13_lv_pmos[delvto] = PMOS_SHIFT
dc vgn 0 1.2 0.0005
meas dc vtn_aged find v(gn) when i(vdn)=-NMOS_CURRENT
dc vgp 0 -1.2 -0.0005
meas dc vtp_aged find v(gp) when i(vdp)=PMOS_CURRENT
quit
.endc

.end
