* gmid_point: one @device@ (@polarity@) at corner @corner@, sized and biased from the gm/ID tables.
* A template: designsizer/kit/gmidreport.py fills the @-marked fields for the second-simulation check.
* point.txt (wrdata pairs): id gm gds at the operating point, as magnitudes.
@corner_header@

Vg g 0 dc @vg_v@
Vd d 0 dc @vd_v@
Vb b 0 dc @vb_v@
XM1 d g 0 b @device@ W=@w_um@ L=@l_um@ nf=@nf@ ad=@ad_um2@ as=@as_um2@ pd=@pd_um@ ps=@ps_um@

.control
op
let id_a = abs(@m.xm1.m@device@[id])
let gm_s = abs(@m.xm1.m@device@[gm])
let gds_s = abs(@m.xm1.m@device@[gds])
wrdata point.txt id_a gm_s gds_s
.endc
.end
