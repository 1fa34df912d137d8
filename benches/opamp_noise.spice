* opamp_noise: input-referred noise of ds_fd_opamp in its integrator load at @corner@ (@case@)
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
Vs gp vgp dc 0 ac 1
XA gp vgn outp outn vcm ibias vdd 0 ds_fd_opamp
* a start at vcm and at the model's inner nodes: without it the op can settle with both outputs near 0
.nodeset v(outp)=@vcm_v@ v(outn)=@vcm_v@ v(vgp)=@vcm_v@ v(vgn)=@vcm_v@ v(gp)=@vcm_v@ v(xa.cms)=@vcm_v@
+ @start@

.control
op
let idd_a = -i(vdd)
* operating point (wrdata pairs)
wrdata op.txt idd_a v(outp) v(outn)
* a summary every point makes ngspice keep each device's integrated noise
noise v(outp, outn) vs dec @points@ @f_start_hz@ @f_stop_hz@ 1
setplot noise2
wrdata noise.txt inoise_total onoise_total
print @device_noise@ > devices.txt
.endc
.end
