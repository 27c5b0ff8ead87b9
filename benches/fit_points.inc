* Points of one stage's fit for stage_fit.inc. Point k is the amplification whose
* sampling phase ends at the clock edge fit_sampled[k] and whose amplify phase ends at
* fit_amplified[k]: fit_in is read 1 ns before the first edge, fit_out 1 ns before the
* second and fit_d 5 ns before the second, from the waveforms that fit_in_wave,
* fit_out_wave and fit_d_wave name. Where fit_pin_wave is set and fit_pins[k] is 1, the
* input comes from that waveform instead, for a stage A that samples the input pins at
* the start of a frame and the loop after it. Each measure that finds nothing adds one
* to failures.
let fit_n = length(fit_sampled)
let fit_in = vector(fit_n)
let fit_out = vector(fit_n)
let fit_d = vector(fit_n)
let fit_k = 0
while fit_k < fit_n
  set fit_wave = "$fit_in_wave"
  if $?fit_pin_wave
    if fit_pins[fit_k] gt 0.5
      set fit_wave = "$fit_pin_wave"
    end
  end
  let fit_reading = -10
  let fit_time = fit_sampled[fit_k] - 1n
  meas tran fit_reading find $fit_wave at=$&fit_time
  if fit_reading lt -5
    let failures = failures + 1
  end
  let fit_in[fit_k] = fit_reading

  let fit_reading = -10
  let fit_time = fit_amplified[fit_k] - 1n
  meas tran fit_reading find $fit_out_wave at=$&fit_time
  if fit_reading lt -5
    let failures = failures + 1
  end
  let fit_out[fit_k] = fit_reading

  let fit_reading = -10
  let fit_time = fit_amplified[fit_k] - 5n
  meas tran fit_reading find $fit_d_wave at=$&fit_time
  if fit_reading lt -5
    let failures = failures + 1
  end
  let fit_d[fit_k] = fit_reading
  let fit_k = fit_k + 1
end
