* gm_unit cell bench: Gm against vctrl, output conductance, noise current, THD and supply
@HEADER@
.include @CELLS@/pair_cc.spice
.include @CELLS@/@CELL@.spice

* SUPPLY AND INPUT
Vdd vdd 0 @VDD@
Vcm cm 0 @ICM@
Vin inp cm dc 0 ac 0.5 sin(0 @AMPLITUDE@ @FTHD@)
Ein inn cm inp cm -1

* BIAS: tail gate from an ideal current or from the bias cell, replica of M9 at the degeneration midpoint
@TAIL@
Ir vdd rg @IREP@
Xr rg rg rs 0 sky130_fd_pr__nfet_01v8 w=@TUNE_W@ l=@TUNE_L@
@REPLICA@
Vov vctrl rg @OV@
Vovg vgate rg @OVG@

* IDEAL COMMON-MODE LOOP ON THE LOAD GATES
Bcm vbp 0 V = @VBP0@ + 1000*((v(outp) + v(outn))/2 - @OCM@)

* OUTPUTS HELD AT THEIR COMMON MODE; THE SOURCES SENSE THE CURRENT
Vsp outp cp dc 0 ac 0
Vsn outn cn dc 0 ac 0
Cp cp 0 1
Cn cn 0 1
Hp np 0 Vsp 1
Hn nn 0 Vsn 1

X1 inp inn outp outn vctrl vgate vbn vbp vmid vdd 0 @CELL@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Gm at each code; i(Vsp) is the current the cell pushes into outp
foreach ov @OVLIST@
  alter Vov dc = $ov
  op
  let code_idd = -i(Vdd)
  print code_idd
  ac lin 1 @FGM@ @FGM@
  let code_gm = 2*real(i(Vsp))
  print code_gm
  destroy all
end

* everything else at the middle code
alter Vov dc = @OV@
op
print v(vmid) v(outp) v(outn) v(vbp) v(vbn) v(vctrl) v(vgate)
let supply = -i(Vdd)
print supply
@BIAS_SUPPLY@
save all @SAVES@
op
print @SAVES@

* differential output conductance: outputs driven, input at rest
alter Vin acmag = 0
alter Vsp acmag = 0.5
alter Vsn acmag = -0.5
ac lin 1 @FGM@ @FGM@
let gout = -(real(i(Vsp)) - real(i(Vsn)))
print gout
alter Vsp acmag = 0
alter Vsn acmag = 0
alter Vin acmag = 0.5

* noise current at the shorted outputs, i(outp) - i(outn)
noise v(np,nn) Vin dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot previous
write noise.raw frequency onoise_spectrum
setplot const

* THD of the output current
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let idiff = i(Vsp) - i(Vsn)
linearize idiff
wrdata thd.txt idiff
.endc
.end
