* the production trim, run before the deck's own control block: the model characterised from this
* draw at 27 C and 1.8 V, the tester task run on it in Verilator, and its code set on the transistors.
* It leaves the circuit at the row's temperature and supply, with the coefficient restored.
* A bench that sets characterise_at_row before loading characterises at the row's own conditions.
* Every other AC source of the deck must be off while it runs.

* characterisation stimuli, off outside it
itrim vref iin dc 0 ac 0
ichar500p 0 out500p dc 0 ac 0
ichar500n out500n 0 dc 0 ac 0
ichar3p 0 out3p dc 0 ac 0
ichar3n out3n 0 dc 0 ac 0
ichar20p 0 out20p dc 0 ac 0
ichar20n out20n 0 dc 0 ac 0
ichar100p 0 out100p dc 0 ac 0
ichar100n out100n 0 dc 0 ac 0

.csparam trim_row_vdd = {vdd}
.csparam xhigh_sheet = {xhigh_rs}

.control
set trim_row_temp = $temp
set trim_row_vdd = $&trim_row_vdd
set trim_char_temp = 27
set trim_char_vdd = 1.8
if $?characterise_at_row
  set trim_char_temp = $trim_row_temp
  set trim_char_vdd = $trim_row_vdd
end

let trim_tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($trim_char_temp - 25) + 2.7e-6*($trim_char_temp - 25)^2
alterparam xhigh_tc = $&trim_tcf
alterparam vdd = $trim_char_vdd
alterparam code = 0
reset
option temp = $trim_char_temp

* gmin stepping at once, with node damping. An undamped Newton step of kilovolts takes a
* res_xhigh_po body far outside its range, where its expression overflows or lets the TIA
* feedback string settle on a false point far below ground. The plain Newton attempt fails
* on this macro anyway. The last reset clears both options, which would change a transient
* started with uic.
option noopiter nodedamping

set numdgt = 12
set trim_params = model_params.txt
echo "# model parameters from the transistors, written by the production trim in benches/trim_search.spice" > $trim_params
let temp_c = $trim_char_temp
let vdd_v = $trim_char_vdd
let fit_codes = 3
print temp_c >> $trim_params
print vdd_v >> $trim_params
print fit_codes >> $trim_params

* the grid's points 0, 32, 40, 48 and 55 are 1 Hz, 1.58 kHz, 10 kHz, 63.1 kHz and 316 kHz; the passband is
* read at 1 Hz, where the 500 Hz section is still flat to 2e-6
let trim_index = 0
foreach trim_code 0 16 31
  foreach trim_bit 0 1 2 3 4
    let trim_level = $trim_char_vdd*(floor($trim_code/2^$trim_bit) - 2*floor($trim_code/2^($trim_bit + 1)))
    alter vtrim$trim_bit dc = $&trim_level
  end

  * TIA transimpedance, its second-order terms, and each section's passband gain
  alter itrim ac = 1
  ac dec 10 1 1meg
  if abs(frequency[0] - 1) > 1e-6 | abs(frequency[55] - 316227.766) > 1
    echo "trim failed: the characterisation grid missed its points"
    quit 1
  end
  let trim_z = v(xdut.vtia) - v(vref)
  let trim_r = real(trim_z[0])
  let trim_w = 2*pi*real(frequency[55])
  let trim_ratio = trim_r/trim_z[55]
  let tia_r_ohm_{$&trim_index} = trim_r
  let tia_a1_s_{$&trim_index} = imag(trim_ratio)/trim_w
  let tia_a2_s2_{$&trim_index} = (1 - real(trim_ratio))/trim_w^2
  let gain_3k_{$&trim_index} = real((v(out3p) - v(out3n))[0]/trim_z[0])
  let gain_20k_{$&trim_index} = real((v(out20p) - v(out20n))[0]/trim_z[0])
  let gain_100k_{$&trim_index} = real((v(out100p) - v(out100n))[0]/trim_z[0])
  let gain_500_{$&trim_index} = real((v(out500p) - v(out500n))[0]/trim_z[0])
  let trim_passband_db = 20*log10(abs(trim_r))
  if trim_passband_db < 110 | trim_passband_db > 130
    echo "trim failed: the TIA passes $&trim_passband_db dBOhm at code $trim_code, so its operating point is false"
    quit 1
  end
  let code_{$&trim_index} = $trim_code
  foreach trim_name code tia_r_ohm tia_a1_s tia_a2_s2 gain_3k gain_20k gain_100k gain_500
    print {$trim_name}_{$&trim_index} >> $trim_params
  end
  alter itrim ac = 0

  * each section's output admittance: Gm at 10 Hz, then the node capacitance and the mirror pole
  * from one point above the corner, for Y = Gm/(1 + j f/fm) + j 2 pi f C
  foreach trim_side 500p 500n 3p 3n 20p 20n 100p 100n
    alter ichar$trim_side ac = 1
  end
  ac dec 10 1 1meg
  * the point is a little above each corner; the 500 Hz channel has no k in its name
  foreach trim_section 500 3k 20k 100k
    if $trim_section eq 500
      set trim_node = 500
      let trim_point = 32
    end
    if $trim_section eq 3k
      set trim_node = 3
      let trim_point = 40
    end
    if $trim_section eq 20k
      set trim_node = 20
      let trim_point = 48
    end
    if $trim_section eq 100k
      set trim_node = 100
      let trim_point = 55
    end
    let trim_y = 2/(v(out{$trim_node}p) - v(out{$trim_node}n))
    let trim_gm = real(trim_y[0])
    let trim_above = trim_y[trim_point]
    let trim_fa = real(frequency[trim_point])
    if trim_gm <= 0 | real(trim_above) <= 0 | real(trim_above) > trim_gm*(1 - 1e-6)
      echo "trim failed: the $trim_section section's output admittance does not fit one transconductor with a mirror pole"
      quit 1
    end
    let trim_x = sqrt(trim_gm/real(trim_above) - 1)
    let gm_{$trim_section}_{$&trim_index} = trim_gm
    let mirror_hz_{$trim_section}_{$&trim_index} = trim_fa/trim_x
    let c_{$trim_section}_{$&trim_index} = (imag(trim_above) + trim_gm*trim_x/(1 + trim_x^2))/(2*pi*trim_fa)
  end
  foreach trim_side 500p 500n 3p 3n 20p 20n 100p 100n
    alter ichar$trim_side ac = 0
  end

  foreach trim_name gm_3k gm_20k gm_100k gm_500 c_3k c_20k c_100k c_500 mirror_hz_3k mirror_hz_20k mirror_hz_100k mirror_hz_500
    print {$trim_name}_{$&trim_index} >> $trim_params
  end
  let trim_index = trim_index + 1
end

* the tester task on the model; it prints its steps and writes the code it finds as a raw file
shell make -q -C $ROOT build/model/tester
if $shellstatus ne 0
  echo "trim failed: build/model/tester is older than its sources, or missing; make model builds it"
  quit 1
end
shell $ROOT/build/model/tester +verilator+quiet +model_params=$trim_params +code_file=tester_code.raw
if $shellstatus ne 0
  echo "trim failed: the tester task did not run on the model"
  quit 1
end
setplot const
let trim_code = -1
let trim_fault = -1
load tester_code.raw
let const.trim_code = tester_code
let const.trim_fault = tester_fault
setplot const
* a part the tester fails is still judged at the code it found, so the rows show why it fails
echo "tester_fault = $&trim_fault"
if trim_code < 0 | trim_code > 31 | trim_code ne floor(trim_code) | trim_fault < 0 | trim_fault > 1
  echo "trim failed: the tester returned code $&trim_code"
  quit 1
end
echo "trim_code = $&trim_code"

* the row's own conditions at the code found
let trim_tcf = 1 + (-1.47e-3 - 5e-7*xhigh_sheet)*($trim_row_temp - 25) + 2.7e-6*($trim_row_temp - 25)^2
alterparam xhigh_tc = $&trim_tcf
alterparam vdd = $trim_row_vdd
alterparam code = $&trim_code
reset
option temp = $trim_row_temp
.endc
