divider bench band edges read from an ideal fdiv and sequencer

* fdiv rises after first cycles and then at the ends of periods of n0 to n6 cycles, high for 4
* and 5 cycles in turn, so falls are spaced one cycle off the rises. The sequencer steps half a
* cycle after each of the first four falls, from N = 28 to N = 32.
.param fin=3e9 release_at=83.667n gate_level=1
.param first=20 n0=28 n1=29 n2=30 n3=31 n4=32 n5=32 n6=32
.param fdiv_low=0 fdiv_high=1.8
.param r0={first} r1={r0 + n0} r2={r1 + n1} r3={r2 + n2} r4={r3 + n3} r5={r4 + n4} r6={r5 + n5} r7={r6 + n6}
vsup vdd 0 1.8
vfdiv fdiv 0 pwl(0 {fdiv_low}
+ {r0/fin} {fdiv_low} {r0/fin + 20p} {fdiv_high} {(r0 + 4)/fin} {fdiv_high} {(r0 + 4)/fin + 20p} {fdiv_low}
+ {r1/fin} {fdiv_low} {r1/fin + 20p} {fdiv_high} {(r1 + 5)/fin} {fdiv_high} {(r1 + 5)/fin + 20p} {fdiv_low}
+ {r2/fin} {fdiv_low} {r2/fin + 20p} {fdiv_high} {(r2 + 4)/fin} {fdiv_high} {(r2 + 4)/fin + 20p} {fdiv_low}
+ {r3/fin} {fdiv_low} {r3/fin + 20p} {fdiv_high} {(r3 + 5)/fin} {fdiv_high} {(r3 + 5)/fin + 20p} {fdiv_low}
+ {r4/fin} {fdiv_low} {r4/fin + 20p} {fdiv_high} {(r4 + 4)/fin} {fdiv_high} {(r4 + 4)/fin + 20p} {fdiv_low}
+ {r5/fin} {fdiv_low} {r5/fin + 20p} {fdiv_high} {(r5 + 5)/fin} {fdiv_high} {(r5 + 5)/fin + 20p} {fdiv_low}
+ {r6/fin} {fdiv_low} {r6/fin + 20p} {fdiv_high} {(r6 + 4)/fin} {fdiv_high} {(r6 + 4)/fin + 20p} {fdiv_low}
+ {r7/fin} {fdiv_low} {r7/fin + 20p} {fdiv_high} {(r7 + 5)/fin} {fdiv_high} {(r7 + 5)/fin + 20p} {fdiv_low})
rfdiv fdiv 0 1k

* SEQUENCER
vdiv_p0 div_p0 0 pwl(0 1.8
+ {(r0 + 4 + 0.5)/fin} 1.8 {(r0 + 4 + 0.5)/fin + 20p} 1.8
+ {(r1 + 5 + 0.5)/fin} 1.8 {(r1 + 5 + 0.5)/fin + 20p} 1.8
+ {(r2 + 4 + 0.5)/fin} 1.8 {(r2 + 4 + 0.5)/fin + 20p} 1.8
+ {(r3 + 5 + 0.5)/fin} 1.8 {(r3 + 5 + 0.5)/fin + 20p} 0)
vdiv_p3 div_p3 0 pwl(0 0
+ {(r0 + 4 + 0.5)/fin} 0 {(r0 + 4 + 0.5)/fin + 20p} 0
+ {(r1 + 5 + 0.5)/fin} 0 {(r1 + 5 + 0.5)/fin + 20p} 0
+ {(r2 + 4 + 0.5)/fin} 0 {(r2 + 4 + 0.5)/fin + 20p} 0
+ {(r3 + 5 + 0.5)/fin} 0 {(r3 + 5 + 0.5)/fin + 20p} 1.8)
vdiv_s0 div_s0 0 pwl(0 0
+ {(r0 + 4 + 0.5)/fin} 0 {(r0 + 4 + 0.5)/fin + 20p} 1.8
+ {(r1 + 5 + 0.5)/fin} 1.8 {(r1 + 5 + 0.5)/fin + 20p} 0
+ {(r2 + 4 + 0.5)/fin} 0 {(r2 + 4 + 0.5)/fin + 20p} 1.8
+ {(r3 + 5 + 0.5)/fin} 1.8 {(r3 + 5 + 0.5)/fin + 20p} 0)
vdiv_s1 div_s1 0 pwl(0 0
+ {(r0 + 4 + 0.5)/fin} 0 {(r0 + 4 + 0.5)/fin + 20p} 0
+ {(r1 + 5 + 0.5)/fin} 0 {(r1 + 5 + 0.5)/fin + 20p} 1.8
+ {(r2 + 4 + 0.5)/fin} 1.8 {(r2 + 4 + 0.5)/fin + 20p} 1.8
+ {(r3 + 5 + 0.5)/fin} 1.8 {(r3 + 5 + 0.5)/fin + 20p} 0)

.control
set num_threads=1

.endc
.end
