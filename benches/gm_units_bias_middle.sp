* everything else at the middle code, for Gm2
alter Vsel dc = @MIDDLE_INDEX@
op
@NODES@
let supply = -i(Vdd2)
let bias_supply = -i(Vddb)
print supply bias_supply
save all @SAVES@
op
print @SAVES@

* differential output conductance of Gm2: outputs driven, input at rest
alter Vin acmag = 0
alter V2p acmag = 0.5
alter V2n acmag = -0.5
ac lin 1 @FGM@ @FGM@
let gout = -(real(i(V2p)) - real(i(V2n)))
print gout
alter V2p acmag = 0
alter V2n acmag = 0
alter Vin acmag = 1

* noise current of Gm2 at its shorted outputs, i(o2p) - i(o2n)
noise v(np,nn) Vin dec @NOISE_POINTS@ @NOISE_START@ @NOISE_STOP@
setplot previous
write noise.raw frequency onoise_spectrum
setplot const

* THD of Gm2's output current
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let idiff = i(V2p) - i(V2n)
linearize idiff
wrdata thd.txt idiff
