divider bench on an ideal divider whose fdiv never moves

* ck and po run at fin and fin/4, mc and fdiv are held low. The calibration counter's gated
* clock gives 60 edges after its clear, and its outputs read 60.
.param fin=3e9 amp=0.6 release_at=83.667n gate_level=1
vsup vdd 0 1.8
vdiv_p0 div_p0 0 1.8
vdiv_p3 div_p3 0 0
vdiv_s0 div_s0 0 0
vdiv_s1 div_s1 0 0
xdiv fdiv q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 0 divider_ideal

.subckt divider_ideal fdiv q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vss
vck ck vss pulse(0 1.8 0 20p 20p {0.5/fin - 20p} {1/fin})
vpo po vss pulse(0 1.8 0 20p 20p {2/fin - 20p} {4/fin})
vmc mc vss 0
vfdiv fdiv vss 0
xcal q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vss cal_ideal
.ends

.subckt cal_ideal q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 vss
vclear clear_b vss pwl(0 0 4.6n 0 4.62n 1.8)
vtrain train vss pulse(0 1.8 6n 20p 20p 0.6n {4/fin})
bclock count_clock vss v = time < 85.3n ? v(train) : 0
vq0 q0 vss 0
vq1 q1 vss 0
vq2 q2 vss 1.8
vq3 q3 vss 1.8
vq4 q4 vss 1.8
vq5 q5 vss 1.8
vq6 q6 vss 0
vq7 q7 vss 0
vq8 q8 vss 0
vq9 q9 vss 0
vq10 q10 vss 0
.ends

