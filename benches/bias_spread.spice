* bias_spread: a resistor-set reference sketch (PMOS mirror over an NMOS pair of ratio 4, weak
* inversion, res_xhigh_po in the source of the wide device) at corner @corner@.
* A template: designsizer/opamp/bias.py (make bias-spread) fills the @-marked fields.
* iref.txt (one wrdata pair): the mirrored output current.
@corner_header@

Vdd vdd 0 1.8
XP1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=@wp_um@ L=@lp_um@ nf=1
XP2 n1 p1 vdd vdd sky130_fd_pr__pfet_01v8 W=@wp_um@ L=@lp_um@ nf=1
XP3 o p1 vdd vdd sky130_fd_pr__pfet_01v8 W=@wp_um@ L=@lp_um@ nf=1
Vo o 0 0.6
XN1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 W=@wn_um@ L=@ln_um@ nf=1
XN2 p1 n1 s2 0 sky130_fd_pr__nfet_01v8 W=@wn4_um@ L=@ln_um@ nf=4
XR s2 0 0 sky130_fd_pr__res_xhigh_po_0p35 W=0.35 L=@lr_um@ mult=1 m=1
* the bench's start-up: a guess of the conducting state
.nodeset v(p1)=1.0 v(n1)=0.5

.control
op
let iref_a = i(vo)
wrdata iref.txt iref_a
.endc
.end
