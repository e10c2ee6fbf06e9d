* ======================================================================================================
* gmid.sp: gm/ID sweep of single-fin devices at |Vds| = vdd/2
* ======================================================================================================
.include header.spice
vvg g 0 0
vd d 0 {vdd/2}
vs s 0 {vdd}
ep gp 0 vol='vdd - v(g)'
vdp dp 0 {vdd/2}
Nn_rvt  d g 0 0   nmos_rvt  nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nn_lvt  d g 0 0   nmos_lvt  nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Nn_slvt d g 0 0   nmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Np_rvt  dp gp s s pmos_rvt  nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Np_lvt  dp gp s s pmos_lvt  nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
Np_slvt dp gp s s pmos_slvt nfin=1 asej=2.21e-16 adej=2.21e-16 psej=7.45e-08 pdej=7.45e-08
* --- measurements -------------------------------------------------------------------------------------
.control
save @nn_rvt[ids] @nn_rvt[cgg] @nn_lvt[ids] @nn_lvt[cgg] @nn_slvt[ids] @nn_slvt[cgg] @np_rvt[ids] @np_rvt[cgg] @np_lvt[ids] @np_lvt[cgg] @np_slvt[ids] @np_slvt[cgg]
dc vvg 0 0.7 0.005
wrdata gmid_data.txt @nn_rvt[ids] @nn_lvt[ids] @nn_slvt[ids] @np_rvt[ids] @np_lvt[ids] @np_slvt[ids] @nn_rvt[cgg] @np_rvt[cgg] @nn_lvt[cgg] @np_lvt[cgg] @nn_slvt[cgg] @np_slvt[cgg]
echo gmid_points = 141
.endc
.end
