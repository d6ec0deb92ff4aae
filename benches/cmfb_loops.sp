* common-mode loops of X and Y on the real gm_unit cells and the bias cell: loop gain of each loop by Tian's
* probe at the amplifier's output and at its input, then a step on the vcm input of each loop
@HEADER@
.include @CELLS@/pair_cc.spice
.include @CELLS@/gm_unit.spice
.include @CELLS@/@GM1_CELL@.spice
.include @CELLS@/bias.spice
.include @CELLS@/cmfb_probe.spice

* SUPPLIES: one for the three instances, one per loop, one for the bias cell and one for the stand-ins of gm_in
Vddg vddg 0 @VDD@
Vddx vddx 0 @VDD@
Vddy vddy 0 @VDD@
Vddb vddb 0 @VDD@
Vddo vddo 0 @VDD@

* THE BIAS CELL
Xbias @BIAS_NODES@ bias
.nodeset @NODESET@

* GM_IN'S OUTPUTS: a stand-in per side, R_P carrying I0 from tail devices
.subckt output_stand_in vddo ocm vbn
@OUTPUT_CM@
.ends output_stand_in
Xop vddo outp vbn output_stand_in
Xon vddo outn vbn output_stand_in

* C_F AND C_L, ideal, standing for the MiM arrays
CFp outp xp @CF@
CFn outn xn @CF@
CL yp yn @CL_HALF@

* THE SECTION'S CORE: Gm1 from out and Gm3 from Y into X with crossed outputs, Gm2 from X into Y
X1 outp outn xn xp ctrl1_@MIDDLE@ vgate1 vbn vbpx vmid1 vddg 0 @GM1_CELL@
X3 yp yn xn xp ctrl2_@MIDDLE@ vgate2 vbn vbpx vmid3 vddg 0 gm_unit
X2 xp xn yp yn ctrl2_@MIDDLE@ vgate2 vbn vbpy vmid2 vddg 0 gm_unit

* THE LOOPS, each with its own step on vcm
Vsx vcmx vcm dc 0 pwl(0 0 @TX@ 0 @TXR@ @STEP@)
Vsy vcmy vcm dc 0 pwl(0 0 @TY@ 0 @TYR@ @STEP@)
Xcx xp xn vcmx vbpx vbn vddx 0 vbax cmx cmgx cmfb_x_probe
Xcy yp yn vcmy vbpy vbn vddy 0 vbay cmy cmgy cmfb_y_probe
.nodeset @CORE_NODESET@

* PROBES: a zero-volt source in series and a current source into the driven side, both at rest
Vox vbpx vbax dc 0 ac 0
Iox 0 vbpx dc 0 ac 0
Voy vbpy vbay dc 0 ac 0
Ioy 0 vbpy dc 0 ac 0
Vix cmgx cmx dc 0 ac 0
Iix 0 cmgx dc 0 ac 0
Viy cmgy cmy dc 0 ac 0
Iiy 0 cmgy dc 0 ac 0

* ONE SENSING RESISTOR, alone
Vsense sense 0 @SENSE_V@
@SENSE@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* OPERATING POINT
save all @SAVES@
op
let supply_x = -i(Vddx)
let supply_y = -i(Vddy)
let sense_ohm = @SENSE_V@/(-i(Vsense))
print supply_x supply_y sense_ohm
@NODES@
print @SAVES@
destroy all
* the device saves are dropped, so the sweeps and the transient keep node vectors only
delete all

* each probe: voltage injection, then current injection
@PROBES@

tran @TSTEP@ @TSTOP@ 0 @TSTEP@
linearize v(xp) v(xn) v(yp) v(yn)
let xcm = (v(xp) + v(xn))/2
let ycm = (v(yp) + v(yn))/2
wrdata step.txt xcm ycm
.endc
.end
