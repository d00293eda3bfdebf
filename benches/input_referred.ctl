* SETTINGS
* The including deck drives its differential input from one source, names the
* outputs outp and outn and leaves the differential output at the operating
* point in the const plot as input_offset_out.
if $?input_source eq 0
  set input_source = vin
end
if $?input_points eq 0
  set input_points = 20
end
if $?input_fstart eq 0
  set input_fstart = 1e3
end
if $?input_fstop eq 0
  set input_fstop = 1e6
end

* STATE
setplot const
let input_dc_gain = 0
let input_noise = -1

* OFFSET
* The output offset is referred to the input through the signed DC gain of a
* tf analysis. A failed run leaves const as the current plot and the gain at 0.
tf v(outp, outn) $input_source
strcmp input_plot $curplot const
if $input_plot ne 0
  let const.input_dc_gain = transfer_function
end
setplot const
if abs(input_dc_gain) > 1e-3 and abs(input_dc_gain) < 1e9
  let input_offset = input_offset_out / input_dc_gain * 1e3
  echo "offset_in_mv = $&input_offset"
else
  echo "input: no offset figure, the tf analysis gave no DC gain"
end

* NOISE
* The input-referred density is integrated here by the trapezoid rule, because
* ngspice's own inoise_total at 20 points a decade read 1.2 dB above the
* converged integral on the filter schematic at tt. A run that fails leaves
* const as the current plot.
noise v(outp, outn) $input_source dec $input_points $input_fstart $input_fstop
strcmp input_plot $curplot const
if $input_plot ne 0
  setplot previous
  let input_density = inoise_spectrum ^ 2
  let input_freq = real(frequency)
  let input_size = length(input_density)
  if input_size > 1
    let input_last = input_size - 1
    let input_sums = input_density[1, input_last] + input_density[0, input_last - 1]
    let input_steps = input_freq[1, input_last] - input_freq[0, input_last - 1]
    let input_area = mean(input_sums * input_steps) * input_last / 2
    if input_area > 0
      let const.input_noise = sqrt(input_area)
    end
  end
end
setplot const

* power into 50 ohm, in dBm
if input_noise > 0 and input_noise < 1
  let input_noise_dbm = 10 * log10(input_noise ^ 2 / 50 / 1e-3)
  echo "noise_in_dbm = $&input_noise_dbm"
else
  echo "input: no noise figure, the noise analysis gave no input-referred total"
end
