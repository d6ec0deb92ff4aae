* biquad1m: the 32-code sweep, the trim code, then response, supply, noise and THD at that code
@HEADER@
@INCLUDES@

* SUPPLY, TRIM BITS (set for each code by the control block) AND THE SECTION
Vdd vdd 0 @VDD@
@TRIM_SOURCES@
Xdut inp inn outp outn trim0 trim1 trim2 trim3 trim4 vdd 0 biquad1m

* INPUT at the output's common mode: a unit differential AC input, and the THD tone for the transient
Vcm cm 0 @ICM@
Vin inp cm dc 0 ac 0.5 sin(0 @AMPLITUDE@ @FTHD@)
Ein inn cm inp cm -1

* Newton's method starts from X, Y and the load gates where the common-mode loops hold them at this corner
* (the sizes file), and from the loops' sensed midpoints at X and Y, away from the kit's second solution
.nodeset @NODESET@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* KLU solves the sweep's operating points in two thirds of Sparse's time, nodesets included; the noise
* analysis runs on Sparse, because ngspice's noise does not take KLU. From the nodesets Newton's method needs 35
* iterations at tt and up to 110 at ff_cold, so it gets 300 before gmin stepping takes over.
option klu
option itl1=300

* EACH CODE
* A code without a centre gets a coarse sweep, and every code a fine window around the last notch. A fine
* minimum at an end of a window that followed the last code sends that code back to a coarse sweep. Each
* window's operating point is read back; one that draws a supply outside @SUPPLY_LEAST@ to @SUPPLY_MOST@ A is
* not the section's, and that code runs once more from gmin stepping, its wide sweep too if it had one.
option keepopinfo
let code = 0
let centre = 0
let fallbacks = 0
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
      setplot previous
      let code_supply = -i(Vdd)
      let wrong = 0
      if code_supply < @SUPPLY_LEAST@
        let wrong = 1
      end
      if code_supply > @SUPPLY_MOST@
        let wrong = 1
      end
      if wrong = 1
        if retried = 0
          let wrong_code = code
          let wrong_supply = code_supply
          print wrong_code wrong_supply
          option noopiter
          let retried = 1
          let fallbacks = fallbacks + 1
          let centre = 0
        end
      end
      destroy all
    end
    if centre > 0
      let low = centre * @FINE_LOW@
      let high = centre * @FINE_HIGH@
      ac lin @FINE_POINTS@ $&low $&high
      let h = mag(v(outp) - v(outn))
      meas ac fine_min min_at h
      wrdata fine{$&code}.txt h
      let first = real(frequency[0])
      let last = real(frequency[length(frequency) - 1])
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
      let trim_code = code
      let code_supply = -i(Vdd)
      let code_x = (v(@XP@) + v(@XN@)) / 2
      let code_y = (v(@YP@) + v(@YN@)) / 2
      let wrong = 0
      if code_supply < @SUPPLY_LEAST@
        let wrong = 1
      end
      if code_supply > @SUPPLY_MOST@
        let wrong = 1
      end
      if wrong = 1
        if retried = 0
          let wrong_code = code
          let wrong_supply = code_supply
          print wrong_code wrong_supply
          option noopiter
          let retried = 1
          let fallbacks = fallbacks + 1
          let centre = start
          if coarse = 1
            let centre = 0
            let coarse = 0
          end
          let placed = 0
        end
      end
      if placed = 1
        print trim_code code_supply code_x code_y
      end
      destroy all
    end
  end
  if retried = 1
    option noopiter=0
  end
  let code = code + 1
end
print fallbacks

* THE CODE that vantage_notch.trim chooses from the sweep's notches
shell @CHOOSE@
load chosen.raw
let code = chosen
print chosen
@BITS@
destroy all

* RESPONSE from the passband to past the notch, and the operating point it ran at
ac dec @BODE@
let h = mag(v(outp) - v(outn))
let p = 180 / pi * cph(v(outp) - v(outn))
wrdata bode.txt h p
setplot previous
let supply = -i(Vdd)
print supply
@PROBES@
destroy all

* OUTPUT NOISE at one frequency, every device's part
option sparse
noise v(outp,outn) Vin lin 1 @FNOISE@ @FNOISE@ 1
set filetype=ascii
write noise.raw
destroy all

* THD: settle, then whole periods on an even time grid
option klu
tran @TSTEP@ @TSTOP@ 0 @TSTEP@
let vod = v(outp) - v(outn)
linearize vod
wrdata thd.txt vod
.endc
.end
