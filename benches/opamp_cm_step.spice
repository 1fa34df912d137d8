* opamp_cm_step: CM step of ds_fd_opamp in its integrator load at @corner@ (@condition@)
@corner_header@
.include @netlist@

Vdd vdd 0 @vdd_v@
Vvcm vcm 0 @vcm_v@
Ibias ibias 0 @ibias_a@
* integrator load: each output to the opposite virtual ground
Cfp outp lfp @c_f@
Rlfp lfp vgn @r_lead@
Rfp outp vgn @r_f@
Cfn outn lfn @c_f@
Rlfn lfn vgp @r_lead@
Rfn outn vgp @r_f@
Rip vgp vcm @r_in@
Rin vgn vcm @r_in@
Cip vgp 0 @c_in@
Cin vgn 0 @c_in@
Rop outp vcm @r_out@
Ron outn vcm @r_out@
Cop outp 0 @c_out@
Con outn 0 @c_out@

* CM disturbance: equal currents into both outputs
Istepp 0 outp dc 0 pwl(0 0 @step_at_s@ 0 @step_end_s@ @step_a@)
Istepn 0 outn dc 0 pwl(0 0 @step_at_s@ 0 @step_end_s@ @step_a@)

Vbreak gs cms dc 0 ac 0
XA vgp vgn outp outn vcm ibias vdd 0 gs gs cms ds_fd_opamp_cmbreak
* a start at vcm and at the model's inner nodes: without it the op can settle with both outputs near 0
.nodeset v(outp)=@vcm_v@ v(outn)=@vcm_v@ v(vgp)=@vcm_v@ v(vgn)=@vcm_v@ v(gs)=@vcm_v@ v(cms)=@vcm_v@
+ @start@

* reltol is tightened from the default 1e-3, because at 1e-3 the operating point can sit 0.1 mV
* away from the transient's own rest, which the run then relaxes during its first microsecond
.options reltol=1e-4

.control
op
let idd_a = -i(vdd)
* operating point (wrdata pairs)
wrdata op.txt idd_a v(outp) v(outn) v(vgp) v(vgn) v(xa.o1p) v(xa.tail) v(xa.t0) v(xa.xp) v(xa.cmv) v(xa.vcb) v(xa.ta)
alter @vbreak[acmag] = 1
ac dec 1 @dc_hz@ @low_hz@
wrdata dc.txt v(cms) v(gs)
alter @vbreak[acmag] = 0
tran @t_step_s@ @t_stop_s@ 0 @t_step_s@
let vocm = (v(outp) + v(outn)) / 2
wrdata step.txt vocm
.endc
.end
