* three gm_unit instances on the bias cell: Gm1 on chain 1 at the output common mode, Gm2 and Gm3 on
* chain 2 at vcm; Gm at every code tap, then noise, output conductance and THD of Gm2 at the middle code
@HEADER@
.include @CELLS@/pair_cc.spice
.include @CELLS@/gm_unit.spice
.include @CELLS@/@GM1_CELL@.spice
.include @CELLS@/bias.spice

* SUPPLIES: one per instance, one for the bias cell and one for the stand-in of gm_in's output
Vdd1 vdd1 0 @VDD@
Vdd2 vdd2 0 @VDD@
Vdd3 vdd3 0 @VDD@
Vddb vddb 0 @VDD@
Vddo vddo 0 @VDD@

* THE BIAS CELL
Xbias @BIAS_NODES@ bias
.nodeset @NODESET@

* GM_IN'S OUTPUT COMMON MODE: R_P from vdd carrying I0 from tail devices, as in the bias cell's replica
@OUTPUT_CM@

* INPUTS: Gm1 around the output common mode, Gm2 and Gm3 around vcm
Vin d 0 dc 0 ac 1 sin(0 @AMPLITUDE@ @FTHD@)
E1p in1p ocm d 0 0.5
E1n in1n ocm d 0 -0.5
E2p in2p vcm d 0 0.5
E2n in2n vcm d 0 -0.5
E3p in3p vcm d 0 0.5
E3n in3n vcm d 0 -0.5

* CODE: each control voltage follows the tap that vsel picks, as the DAC's tree would, or an overdrive
* of vsel above its chain's replica gate
Vsel sel 0 0
Bc1 vctrl1 0 V = @SELECT1@
Bc2 vctrl2 0 V = @SELECT2@

* THE INSTANCES, each output held at vcm through a buffer. A servo on the load gates brings the sum of the
* two output currents to zero, as a common-mode loop would. The differential current at rest, which the
* section's feedback would take, flows into the holding sources instead of driving one output to a rail.
X1 in1p in1n o1p o1n vctrl1 vgate1 vbn vbp1 vmid1 vdd1 0 @GM1_CELL@
X2 in2p in2n o2p o2n vctrl2 vgate2 vbn vbp2 vmid2 vdd2 0 gm_unit
X3 in3p in3n o3p o3n vctrl2 vgate2 vbn vbp3 vmid3 vdd3 0 gm_unit
Ecmo cmo 0 vcm 0 1
V1p o1p cmo dc 0 ac 0
V1n o1n cmo dc 0 ac 0
V2p o2p cmo dc 0 ac 0
V2n o2n cmo dc 0 ac 0
V3p o3p cmo dc 0 ac 0
V3n o3n cmo dc 0 ac 0
* the servo acts at DC only: its output reaches the load gates through a noiseless RC of 1e6 s, which keeps
* the transient from solving an algebraic loop at every step
B1 vbs1 0 V = @VBP0@ + @SERVO@*(i(V1p) + i(V1n))
B2 vbs2 0 V = @VBP0@ + @SERVO@*(i(V2p) + i(V2n))
B3 vbs3 0 V = @VBP0@ + @SERVO@*(i(V3p) + i(V3n))
R1s vbs1 vbp1 1e6 noisy=0
R2s vbs2 vbp2 1e6 noisy=0
R3s vbs3 vbp3 1e6 noisy=0
C1s vbp1 0 1
C2s vbp2 0 1
C3s vbp3 0 1
Hp np 0 V2p 1
Hn nn 0 V2n 1

* ONE 10 UM MIM UNIT, whose capacitance at this corner sets the Gm that the notch needs
Vcap cap 0 dc 0 ac 1
XCmim cap 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Gm of each instance at each setting of vsel; i(V2p) is the current that Gm2 pushes into o2p. The AC
* analysis keeps its operating point as a plot of its own, which gives the supplies without a second one.
option keepopinfo
foreach code @CODES@
  alter Vsel dc = $code
  ac lin 1 @FGM@ @FGM@
  let code_gm1 = 2*real(i(V1p))
  let code_gm2 = 2*real(i(V2p))
  let code_gm3 = 2*real(i(V3p))
  let cap_f = -imag(i(Vcap))/(2*pi*@FGM@)
  print code_gm1 code_gm2 code_gm3 cap_f
  setplot previous
  let code_idd = -i(Vdd2)
  let code_bias = -i(Vddb)
  print code_idd code_bias
  destroy all
end
option keepopinfo=0
@MIDDLE@
.endc
.end
