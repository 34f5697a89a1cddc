measurement window inside its run

* A 1 kohm and 1 pF RC charged by a 1 V clock. The charge delivered over the high half
* from 20 ns to 25 ns is about 993 fC, and the window lies inside the 40 ns run.
vclock clock 0 pulse(0 1 0 100p 100p 4.9n 10n)
rseries clock out 1k
cload out 0 1p

.control
set num_threads=1
set window_from = 20n
set window_to = 25n
tran 10p 40n 0 10p
let run_end = time[length(time) - 1]
if run_end lt $window_to
  echo "Error: the run ends at $&run_end s, before the window's end at $window_to s"
  quit 1
end
meas tran charge integ i(vclock) from=$window_from to=$window_to
let charge_fc = -1e15*charge
echo "charge_fc = $&charge_fc"
.endc
.end
