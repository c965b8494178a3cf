* the production trim search, run before the deck's own control block. It leaves the circuit
* at the row's temperature and supply, with the coefficient restored and the code found set.

* search stimulus, off outside the search
itrim vref iin dc 0 ac 0

.csparam trim_row_vdd = {vdd}

.control
set trim_row_temp = $temp
set trim_row_vdd = $&trim_row_vdd

* production conditions
let trim_tcf = 1 + (-1.47e-3 - 5e-7*2000)*(27 - 25) + 2.7e-6*(27 - 25)^2
alterparam xhigh_tc = $&trim_tcf
alterparam vdd = 1.8
alterparam code = 0
reset
option temp = 27
alter itrim ac = 1

* gmin stepping at once, with node damping. An undamped Newton step of kilovolts takes a
* res_xhigh_po body far outside its range, where its expression overflows or lets the TIA
* feedback string settle on a false point far below ground. The plain Newton attempt fails
* on this macro anyway. The last reset clears both options, which would change a transient
* started with uic.
option noopiter nodedamping

* state, kept in the constants plot because each sweep makes its own plot
setplot const
let trim_codes = vector(32)
let trim_fc = vector(32)*0
let trim_code = 0
let trim_step = 0
let trim_trial = 0
let trim_count = 0
let trim_low = 0
let trim_high = 0
let trim_first_hz = 0
let trim_last_hz = 0
let trim_failed = 0

* steps 0 to 4 try TRIM4 down to TRIM0, steps 5 and 6 read the code found and the next one up
while trim_step < 7
  if trim_step < 5
    let trim_trial = trim_code + 2^(4 - trim_step)
  else
    let trim_trial = trim_code + trim_step - 5
  end

  if trim_trial < 32
    if trim_fc[trim_trial] = 0
      foreach trim_bit 0 1 2 3 4
        let trim_level = 1.8*(floor(trim_trial/2^$trim_bit) - 2*floor(trim_trial/2^($trim_bit + 1)))
        alter vtrim$trim_bit dc = $&trim_level
      end

      * both tones are the ends of a 1 kHz grid, since a lin sweep of two points gives one
      ac lin 20 1000 20000
      let trim_response = mag(v(out20p) - v(out20n))
      let const.trim_low = trim_response[0]
      let const.trim_high = trim_response[19]
      let const.trim_first_hz = frequency[0]
      let const.trim_last_hz = frequency[19]
      setplot const

      let trim_passband_db = 20*log10(trim_low)
      let trim_ratio = trim_high/trim_low
      if abs(trim_first_hz - 1e3) > 1e-6 | abs(trim_last_hz - 20e3) > 1e-6
        echo "trim search failed: the two-tone sweep missed its tones"
        let trim_failed = 1
        break
      end
      if trim_passband_db < 110 | trim_passband_db > 130
        echo "trim search failed: the 20 kHz channel passes $&trim_passband_db dBOhm at code $&trim_trial, so its operating point is false"
        let trim_failed = 1
        break
      end
      if trim_ratio <= 0 | trim_ratio >= 1 | trim_ratio^2*4e8 <= 1e6
        echo "trim search failed: code $&trim_trial gives a tone ratio of $&trim_ratio, which no single pole gives"
        let trim_failed = 1
        break
      end

      * exact for one real pole, so it carries the 1 kHz tone's own loss
      let trim_fc[trim_trial] = sqrt((1e6 - trim_ratio^2*4e8)/(trim_ratio^2 - 1))
      let trim_count = trim_count + 1
      let trim_corner = trim_fc[trim_trial]
      echo "search step $&trim_count: code $&trim_trial, 20 kHz channel corner $&trim_corner Hz"

      * a higher code must give a higher corner
      let trim_order = (trim_codes - trim_trial)*(trim_fc - trim_corner)*(trim_fc gt 0)
      if vecmin(trim_order) < 0
        echo "trim search failed: code $&trim_trial reads out of the code's order, so one operating point is false"
        let trim_failed = 1
        break
      end
    end
  end

  if trim_step < 5
    if trim_fc[trim_trial] <= 20e3
      let trim_code = trim_trial
    end
  end
  let trim_step = trim_step + 1
end

if trim_failed > 0
  quit 1
end

* the nearer of the code found and the next one up, the lower on a tie
if trim_code < 31
  if abs(trim_fc[trim_code + 1] - 20e3) < abs(trim_fc[trim_code] - 20e3)
    let trim_code = trim_code + 1
  end
end
echo "trim_code = $&trim_code"

* the row's own conditions at the code found
let trim_tcf = 1 + (-1.47e-3 - 5e-7*2000)*($trim_row_temp - 25) + 2.7e-6*($trim_row_temp - 25)^2
alterparam xhigh_tc = $&trim_tcf
alterparam vdd = $trim_row_vdd
alterparam code = $&trim_code
reset
option temp = $trim_row_temp
.endc
