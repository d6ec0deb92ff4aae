* dac5 on the bias cell: both trees at every code, vctrl against its tap at DC, and the selected path and the
* tap's own source resistance from a current into vctrl
@HEADER@
.include @BIAS@
.include @DAC5@

* SUPPLIES: the bias cell and dac5 each on its own
Vddb vddb 0 @VDD@
Vddd vddd 0 @VDD@

* THE BIAS CELL
Xbias @BIAS_NODES@ bias
.nodeset @NODESET@

* THE TREES AND THEIR DECODER, the code at CMOS levels of the supply
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Xdac @DAC_NODES@ dac5

* LOADS: the gates of M9 and M10 of the instances on each chain
Cload1 vctrl1 0 @LOAD1@
Cload2 vctrl2 0 @LOAD2@

* PROBES: the AC current into vctrl returns through the selected path and the tap, so at the low frequency the
* path's resistance is v(vctrl) - v(tap) and the tap's own is v(tap); at the highest one vctrl is a capacitor
Iprobe1 0 vctrl1 dc 0 ac 1
Iprobe2 0 vctrl2 dc 0 ac 1

.control
set num_threads=1
option numdgt=8
* Newton from the nodeset alone left a string reversed across volts at some codes, a state that the restored
* bodies allow; gmin stepping from the first iteration finds the cell's own
option noopiter
* the default relative tolerance left the taps 0.3 mV apart between two ways into the same state, a tenth of a step
option reltol=1e-6

foreach code @CODES@
  alter Vtrim0 dc = @VDD@ * (floor($code / 1) % 2)
  alter Vtrim1 dc = @VDD@ * (floor($code / 2) % 2)
  alter Vtrim2 dc = @VDD@ * (floor($code / 4) % 2)
  alter Vtrim3 dc = @VDD@ * (floor($code / 8) % 2)
  alter Vtrim4 dc = @VDD@ * (floor($code / 16) % 2)
  op
  let code = $code
  let dac_a = -i(Vddd)
  let tap1_v = v(ctrl1_$code)
  let tap2_v = v(ctrl2_$code)
  let vgate1_v = v(vgate1)
  let vgate2_v = v(vgate2)
  let drop1_v = v(vctrl1) - v(ctrl1_$code)
  let drop2_v = v(vctrl2) - v(ctrl2_$code)
  print code dac_a tap1_v tap2_v vgate1_v vgate2_v drop1_v drop2_v

  ac dec 1 @FLOW@ @FHIGH@
  let last = length(frequency) - 1
  let path1_ohm = real(v(vctrl1)[0] - v(ctrl1_$code)[0])
  let path2_ohm = real(v(vctrl2)[0] - v(ctrl2_$code)[0])
  let source1_ohm = real(v(ctrl1_$code)[0])
  let source2_ohm = real(v(ctrl2_$code)[0])
  let vctrl1_f = imag(1 / v(vctrl1)[last]) / (2 * pi * real(frequency[last]))
  let vctrl2_f = imag(1 / v(vctrl2)[last]) / (2 * pi * real(frequency[last]))
  print path1_ohm path2_ohm source1_ohm source2_ohm vctrl1_f vctrl2_f
  destroy all
end
.endc
.end
