* gm_in cell bench on the bias cell: operating point and Gm0, then DC gain, output noise by device and THD
@HEADER@
.include @CELLS@/gm_in.spice
.include @CELLS@/bias.spice

* SUPPLIES
Vdd vdd 0 @VDD@
Vddb vddb 0 @VDD@

* BIAS CELL
Xbias @BIAS_NODES@ bias
.nodeset @NODESET@

* INPUT
* The control block sets its common mode equal to the output's.
Vcm cm 0 @ICM@
Vin inp cm dc 0 ac 0.5 sin(0 @AMPLITUDE@ @FTHD@)
Ein inn cm inp cm -1

* OUTPUTS
* Each output is open at DC. While its switch is closed, a 1 F capacitor behind the sense source grounds it
* at AC, and the control block opens the switch for the gain, the noise and the THD.
Vsp outp cp dc 0 ac 0
Vsn outn cn dc 0 ac 0
Rsp cp kp @CLOSED@ noisy=0
Rsn cn kn @CLOSED@ noisy=0
Cp kp 0 1
Cn kn 0 1

X1 inp inn outp outn vbn vdd 0 gm_in

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* INPUT COMMON MODE
repeat @CM_PASSES@
  op
  let icm = (v(outp) + v(outn))/2
  alter Vcm dc = $&icm
  destroy all
end

* OPERATING POINT
save all @SAVES@
op
let cm_error = (v(outp) + v(outn))/2 - v(cm)
let supply = -i(Vdd)
print cm_error supply
@NODES@
print v(xbias.ocm)
print @SAVES@

* Gm0 into the grounded outputs, with v_id of 1
ac lin 1 @FGM@ @FGM@
let gm0 = real(i(Vsp) - i(Vsn))
print gm0

@FIGURES@
.endc
.end
