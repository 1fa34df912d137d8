* opamp_loop: the @loop@ loop gain of ds_fd_opamp in its integrator load at @corner@ (@case@)
@corner_header@
.include @netlist@

Vdd vdd 0 1.8
Vvcm vcm 0 @vcm_v@
Ibias ibias 0 @ibias_a@
* integrator load: each output to the opposite virtual ground
Cfp outp lfp @c_f@
Rlfp lfp vgn @r_lead@ noisy=0
Rfp outp vgn @r_f@ noisy=0
Cfn outn lfn @c_f@
Rlfn lfn vgp @r_lead@ noisy=0
Rfn outn vgp @r_f@ noisy=0
Rip vgp vcm @r_in@ noisy=0
Rin vgn vcm @r_in@ noisy=0
Cip vgp 0 @c_in@
Cin vgn 0 @c_in@
Rop outp vcm @r_out@ noisy=0
Ron outn vcm @r_out@ noisy=0
Cop outp 0 @c_out@
Con outn 0 @c_out@

* injection: vB = vA + v(Vb); the current sources feed the amplifier side
Vbp @bp@ @ap@ dc 0 ac 1
Vbn @bn@ @an@ dc 0 ac 1 @phase@
Ibp 0 @bp@ dc 0 ac 0
Ibn 0 @bn@ dc 0 ac 0 @phase@
@amplifier@
* a start at vcm and at the model's inner nodes: without it the op can settle with both outputs near 0
.nodeset v(outp)=@vcm_v@ v(outn)=@vcm_v@ v(vgp)=@vcm_v@ v(vgn)=@vcm_v@ v(@bp@)=@vcm_v@ v(@bn@)=@vcm_v@
+ v(@cms@)=@vcm_v@ @start@

.control
op
let idd_a = -i(vdd)
* operating point (wrdata pairs)
wrdata op.txt idd_a v(outp) v(outn) v(vgp) v(vgn) v(xa.o1p) v(xa.tail) v(xa.t0) v(xa.xp) v(xa.cmv) v(xa.vcb) v(xa.ta)
print @branches@ > branches.txt
ac dec @points@ @f_start_hz@ @f_stop_hz@
let va = v(@ap@) @combine@ v(@an@)
let vb = v(@bp@) @combine@ v(@bn@)
let ia = i(vbp) @combine@ i(vbn)
let vo = v(outp) - v(outn)
wrdata vinj.txt va vb ia vo
alter @vbp[acmag] = 0
alter @vbn[acmag] = 0
alter @ibp[acmag] = 1
alter @ibn[acmag] = 1
ac dec @points@ @f_start_hz@ @f_stop_hz@
let va = v(@ap@) @combine@ v(@an@)
let vb = v(@bp@) @combine@ v(@bn@)
let ia = i(vbp) @combine@ i(vbn)
let vo = v(outp) - v(outn)
wrdata iinj.txt va vb ia vo
.endc
.end
