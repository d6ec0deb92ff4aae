* section core on the real cells: operating point, response and output noise split by cell, for the noise budget
@HEADER@
.include @CELLS@/pair_cc.spice
.include @CELLS@/gm_unit.spice
.include @CELLS@/@GM1_CELL@.spice
.include @CELLS@/bias.spice
.include @CELLS@/gm_in.spice
.include @CELLS@/cmfb.spice

* SUPPLIES
Vdd vdd 0 @VDD@
Vddb vddb 0 @VDD@

* BIAS CELL
Xbias @BIAS_NODES@ bias
.nodeset @NODESET@

* INPUT
* The control block sets its common mode equal to the output's.
Vcm cm 0 @ICM@
Vin inp cm dc 0 ac 0.5
Ein inn cm inp cm -1

* GM0 WITH R_P
X0 inp inn outp outn vbn vdd 0 gm_in

* C_F AND C_L, ideal, standing for the MiM arrays
CFp outp xp @CF@
CFn outn xn @CF@
CL yp yn @CL_FLOAT@

* GM1 TO GM3 with crossed outputs, at the middle code tap of each chain
X1 outp outn xn xp ctrl1_@MIDDLE@ vgate1 vbn vbpx vmid1 vdd 0 @GM1_CELL@
X3 yp yn xn xp ctrl2_@MIDDLE@ vgate2 vbn vbpx vmid3 vdd 0 gm_unit
X2 xp xn yp yn ctrl2_@MIDDLE@ vgate2 vbn vbpy vmid2 vdd 0 gm_unit

* COMMON-MODE LOOPS, started at the core's common mode to avoid a second solution with a loop open
Xcx xp xn vcm vbpx vbn vdd 0 cmfb_x
Xcy yp yn vcm vbpy vbn vdd 0 cmfb_y
.nodeset @CORE_NODESET@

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
op
let cm_error = (v(outp) + v(outn))/2 - v(cm)
let supply = -i(Vdd) - i(Vddb)
print cm_error supply
@NODES@
destroy all

* RESPONSE
@RESPONSE@

* OUTPUT NOISE with every device's part
* A single frequency gives no integrated plot, so the spectral one stays current. It holds thousands of
* vectors, which are written as text because reading them one by one from a binary file takes minutes.
noise v(outp,outn) Vin lin 1 @FNOISE@ @FNOISE@ 1
set filetype=ascii
write noise.raw
.endc
.end
