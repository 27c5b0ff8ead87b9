* Least-squares fit of one stage's amplifications, out = G in - D VD + offset, over the
* vectors fit_in, fit_out and fit_d of one stage and one trim code. It leaves fit_gain,
* fit_step, fit_offset and fit_residual (rms, V). A fit without both kinds of decision, or
* whose points do not lie on one plane (the loop had not started, a decision went wrong),
* prints an error line, which voids the run.
let fit_n = length(fit_in)
let fit_sx = mean(fit_in) * fit_n
let fit_sd = mean(fit_d) * fit_n
let fit_sy = mean(fit_out) * fit_n
let fit_sxx = mean(fit_in * fit_in) * fit_n
let fit_sxd = mean(fit_in * fit_d) * fit_n
let fit_sdd = mean(fit_d * fit_d) * fit_n
let fit_sxy = mean(fit_in * fit_out) * fit_n
let fit_sdy = mean(fit_d * fit_out) * fit_n

* normal equations by Cramer's rule
let fit_det = fit_sxx * (fit_sdd * fit_n - fit_sd * fit_sd) - fit_sxd * (fit_sxd * fit_n - fit_sd * fit_sx) + fit_sx * (fit_sxd * fit_sd - fit_sdd * fit_sx)
if abs(fit_det) lt 1e-6
  echo "ERROR: the fit of $fit_label has no spread of decisions"
  let fit_det = 1
end
let fit_gain = (fit_sxy * (fit_sdd * fit_n - fit_sd * fit_sd) - fit_sxd * (fit_sdy * fit_n - fit_sd * fit_sy) + fit_sx * (fit_sdy * fit_sd - fit_sdd * fit_sy)) / fit_det
let fit_step = -(fit_sxx * (fit_sdy * fit_n - fit_sd * fit_sy) - fit_sxy * (fit_sxd * fit_n - fit_sd * fit_sx) + fit_sx * (fit_sxd * fit_sy - fit_sdy * fit_sx)) / fit_det
let fit_offset = (fit_sy - fit_gain * fit_sx + fit_step * fit_sd) / fit_n
let fit_error = fit_out - fit_gain * fit_in + fit_step * fit_d - fit_offset
let fit_residual = sqrt(mean(fit_error * fit_error))
let fit_residual_mv = 1000 * fit_residual
echo "fit of $fit_label: gain $&fit_gain, dac step $&fit_step, residual $&fit_residual_mv mV over $&fit_n points"
if fit_residual gt fit_residual_limit
  echo "ERROR: the fit of $fit_label leaves $&fit_residual_mv mV rms, so its points do not lie on one plane"
end
