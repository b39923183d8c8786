* start-up time: the last moment startup_signal lies more than 1 % away from its final value
* The final value is the mean over the last tenth of the run, which must lie inside that band.
let stop = time[length(time)-1]
let window = 0.9*stop
meas tran final avg startup_signal from=$&window to=$&stop
let outside = abs(startup_signal-final) gt 0.01*abs(final)
if outside[length(outside)-1] > 0
  echo "Error: startup_signal has not settled by the end of the run"
  quit 1
end
meas tran last_out when outside=0.5 cross=last
let startup_us = last_out*1e6
echo "startup_us = $&startup_us"
