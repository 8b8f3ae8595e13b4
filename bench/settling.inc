* Settling time of isink into 2% of i_final, timed from t_from

* The deck has run its transient and set the vector isink, the measures i_final
* and t_from, and the variable settle_figure (the name to print). The figure is
* the time from t_from to the last entry of isink into the 2% band. It is 0 only
* when isink is already in the band at t_from and never leaves it. A run that
* ends outside the band, or lacks an input, prints no figure.
.control
* ngspice skips a line that names a missing vector without an error, so every
* input is checked before it is used
set settling_ok = 0
if $?settle_figure
  if length(isink) > 1
    if length(i_final) = 1
      if length(t_from) = 1
        set settling_ok = 1
      end
    end
  end
end
if $settling_ok = 0
  echo "settling: isink, i_final, t_from or settle_figure is missing"
  quit 1
end
if i_final < 100u
  echo "settling: no full-scale current, i_final = $&i_final"
  quit 1
end
let error_rel = abs(isink/i_final - 1)
let error_end = error_rel[length(error_rel) - 1]
if error_end >= 0.02
  echo "settling: the current ends outside the band, error $&error_end"
  quit 1
end
if t_from >= time[length(time) - 1]
  echo "settling: t_from lies after the run"
  quit 1
end

* last entry into the band, if the current is outside it at any time after t_from
let outside_after = vecmax((error_rel >= 0.02)*(time >= t_from))
let settle = 0
if outside_after > 0
  meas tran t_entry when error_rel=0.02 cross=last
  let settle = t_entry - t_from
end
let $settle_figure = settle*1e6
print $settle_figure
.endc
