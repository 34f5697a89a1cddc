measurement window past the end of its run

* The RC of the inside case, run for only 22 ns, so the window from 20 ns to 25 ns
* runs past its end and ngspice would clip the integral without an error.
vclock clock 0 pulse(0 1 0 100p 100p 4.9n 10n)
rseries clock out 1k
cload out 0 1p

.control
set num_threads=1
set window_from = 20n
set window_to = 25n
tran 10p 22n 0 10p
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
