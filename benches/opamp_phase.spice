* opamp_phase: phase of the loaded integrator of ds_fd_opamp at @corner@ (@variant@)
@corner_header@
.include @netlist@

Vdd vdd 0 1.8
Vvcm vcm 0 @vcm_v@
Vsp sp vcm dc 0 ac 0.5
Vsn sn vcm dc 0 ac 0.5 180
Rip vgn sp @r_in@
Rin vgp sn @r_in@
* integrator load: each output to the opposite virtual ground
Cfp outp lfp @c_f@
Rlfp lfp vgn @r_lead@
Rfp outp vgn @r_f@
Cfn outn lfn @c_f@
Rlfn lfn vgp @r_lead@
Rfn outn vgp @r_f@
Cip vgp 0 @c_in@
Cin vgn 0 @c_in@
Rop outp vcm @r_out@
Ron outn vcm @r_out@
Cop outp 0 @c_out@
Con outn 0 @c_out@

* amplifier
@amplifier@
* a start at vcm and at the model's inner nodes: without it the op can settle with both outputs near 0
.nodeset v(outp)=@vcm_v@ v(outn)=@vcm_v@ v(vgp)=@vcm_v@ v(vgn)=@vcm_v@ @start@

.control
op
let idd_a = -i(vdd)
* operating point (wrdata pairs)
wrdata op.txt idd_a v(outp) v(outn) v(vgp) v(vgn)
ac lin @points@ @f_start_hz@ @f_stop_hz@
let vin = v(sp) - v(sn)
let vo = v(outp) - v(outn)
wrdata ac.txt vin vo
.endc
.end
