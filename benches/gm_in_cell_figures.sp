* DC GAIN with the outputs open
alter Rsp = @OPEN@
alter Rsn = @OPEN@
ac lin 1 @FDC@ @FDC@
let gain = real(v(outp) - v(outn))
print gain

* OUTPUT NOISE with every device's part
* A single frequency gives no integrated plot, so the spectral one stays current. It holds thousands of
* vectors, which are written as text because reading them one by one from a binary file takes minutes.
noise v(outp,outn) Vin lin 1 @FNOISE@ @FNOISE@ 1
set filetype=ascii
write noise.raw
setplot const

* THD of the output
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let vdiff = v(outp) - v(outn)
linearize vdiff
wrdata thd.txt vdiff
