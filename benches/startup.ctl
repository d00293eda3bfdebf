* Start-up time against fixed targets, included at the end of a deck after its own control block
*
* The deck leaves these in the current (transient) plot:
*   startup_event    time of the en edge, or of the moment the ramping supply reaches 1.2 V
*   startup_ref      a quantity proportional to the reference current
*   startup_ref_op   its value at the operating point with en high and the supply at 1.2 V,
*                    which must be positive
*   startup_idd      current drawn from VDD, read only when startup_off is set
* and sets the variables startup_case (en or supply, the figure's name), startup_outputs
* (the names of the output common-mode vectors) and, for an en edge, startup_off.

.control
* BAND
* Each error is positive outside its band, and the worst one is kept point by point. An error
* starts out of band so that a vector the deck did not define leaves the run unsettled.
let startup_worst = abs(startup_ref / startup_ref_op - 1) - 0.1
let startup_count = 0
foreach startup_output $startup_outputs
  let startup_error = 1
  let startup_error = abs($startup_output - 0.7) - 0.01
  let startup_worst = (startup_worst + startup_error + abs(startup_worst - startup_error)) / 2
  let startup_count = startup_count + 1
end
if startup_count < 1
  let startup_worst = startup_worst * 0 + 1
end

* LAST ENTRY
* A run that ends outside the band never settled and reports 1e9 us, never 0.
let startup_us = 1e9
let startup_last = startup_worst[length(startup_worst) - 1]
if startup_last < 0
  let startup_entry = time[0]
  if vecmax(startup_worst) > 0
    meas tran startup_entry when startup_worst=0 fall=last
  end
  let startup_delay = startup_entry - startup_event
  let startup_us = 1e6 * (startup_delay + abs(startup_delay)) / 2
end
echo "startup_{$startup_case}_us = $&startup_us"

* EN-LOW CURRENT
* Read 10 ns before the en edge, after en has been low since the start of the run.
if $?startup_off
  let idd_off_ua = 1e9
  let startup_probe = startup_event - 10n
  meas tran startup_idd_off find startup_idd at=$&startup_probe
  let idd_off_ua = startup_idd_off * 1e6
  echo "idd_off_ua = $&idd_off_ua"
end
.endc
