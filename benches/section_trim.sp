* section core with dac5: the notch at trim codes @FIRST@ to @LAST@
@HEADER@
.include @CELLS@/pair_cc.spice
.include @CELLS@/gm_unit.spice
.include @CELLS@/@GM1_CELL@.spice
.include @CELLS@/bias.spice
.include @CELLS@/gm_in.spice
.include @CELLS@/cmfb.spice
.include @CELLS@/dac5.spice

* SUPPLIES
Vdd vdd 0 @VDD@
Vddb vddb 0 @VDD@

* BIAS CELL
Xbias @BIAS_NODES@ bias

* TRIM BITS, set for each code by the control block
@TRIM_SOURCES@
Xdac @DAC_NODES@ dac5

* VBN SENSE
* An AC plot keeps the operating point's device quantities but not its node voltages, so this device's V_GS
* gives each code's vbn, which the zero-current state of the bias cell pulls to ground.
Xsense 0 vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1

* INPUT at the output's common mode
Vcm cm 0 @ICM@
Vin inp cm dc 0 ac 0.5
Ein inn cm inp cm -1

* GM0 WITH R_P
X0 inp inn outp outn vbn vdd 0 gm_in

* C_F AND C_L, top plate first
XCFp xp outp sky130_fd_pr__cap_mim_m3_1 w=@CF_SIDE@ l=@CF_SIDE@
XCFn xn outn sky130_fd_pr__cap_mim_m3_1 w=@CF_SIDE@ l=@CF_SIDE@
XCLa yp yn sky130_fd_pr__cap_mim_m3_1 w=@CL_SIDE@ l=@CL_SIDE@
XCLb yn yp sky130_fd_pr__cap_mim_m3_1 w=@CL_SIDE@ l=@CL_SIDE@

* GM1 TO GM3 with crossed outputs
X1 outp outn xn xp vctrl1 vgate1 vbn vbpx vmid1 vdd 0 @GM1_CELL@
X3 yp yn xn xp vctrl2 vgate2 vbn vbpx vmid3 vdd 0 gm_unit
X2 xp xn yp yn vctrl2 vgate2 vbn vbpy vmid2 vdd 0 gm_unit

* COMMON-MODE LOOPS
Xcx xp xn vcm vbpx vbn vdd 0 cmfb_x
Xcy yp yn vcm vbpy vbn vdd 0 cmfb_y

* Newton's method starts from where the sizes file puts X, Y, the load gates, vbn and the references' gates at
* this corner, and the loops' sensed midpoints at X and Y, away from the kit's second solution with a loop
* open. From there it needs about 50 iterations at each code, and gmin stepping from zero 130 to 600.
.nodeset @NODESET@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* KLU solves these operating points in two thirds of Sparse's time, and Newton's method gets 300 iterations
* from the nodesets before gmin stepping takes over
option klu
option itl1=300
save all @SENSE@

* OPERATING POINT at the first code, run again from gmin stepping if it draws less than the bias cell should
op
let bias_supply = -i(Vddb)
if bias_supply < @BIAS_LEAST@
  destroy all
  option noopiter
  op
  option noopiter=0
end
let supply = -i(Vdd) - i(Vddb)
let bias_supply = -i(Vddb)
print supply bias_supply
@NODES@
destroy all

* EACH CODE
* A code without a centre gets a coarse sweep, and every code a fine window around the last notch. A fine
* minimum at an end of a window that followed the last code sends that code back to a coarse sweep. Each
* window's operating point is read back, and one whose bias cell draws less than it should runs once more from
* gmin stepping.
option keepopinfo
let code = @FIRST@
let centre = 0
let seen_vbn = 0
while code <= @LAST@
  @BITS@
  let coarse = 0
  let placed = 0
  let retried = 0
  let start = centre
  while placed = 0
    if centre = 0
      ac dec @COARSE@
      let h = mag(v(outp) - v(outn))
      meas ac coarse_min min_at h
      wrdata coarse{$&code}.txt h
      let centre = coarse_min
      let coarse = 1
      destroy all
    end
    let low = centre * @FINE_LOW@
    let high = centre * @FINE_HIGH@
    ac lin @FINE_POINTS@ $&low $&high
    let h = mag(v(outp) - v(outn))
    meas ac fine_min min_at h
    wrdata fine{$&code}.txt h
    let first = real(frequency[0])
    let last = real(frequency[length(frequency) - 1])
    let sensed = @SENSE@
    let seen_vbn = real(sensed[0])
    let centre = fine_min
    let placed = 1
    if coarse = 0
      if fine_min < first * 1.0001
        let centre = 0
        let placed = 0
      end
      if fine_min > last * 0.9999
        let centre = 0
        let placed = 0
      end
    end
    setplot previous
    let code_bias = -i(Vddb)
    if code_bias < @BIAS_LEAST@
      if retried = 0
        option noopiter
        let retried = 1
        let centre = start
        let placed = 0
      end
    end
    if placed = 1
      let trim_code = code
      let sensed_vbn = seen_vbn
      print trim_code sensed_vbn code_bias
    end
    destroy all
  end
  if retried = 1
    option noopiter=0
  end
  let code = code + 1
end
.endc
.end
