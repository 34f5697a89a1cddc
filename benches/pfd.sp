pfd bench

.options method=trap num_threads=1

* SOURCES
* Reference and divider edges coincide, so every pulse is a reset pulse.
vref refs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
vfdiv fdivs 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref refs ref 50
rfdiv fdivs fdiv 50
vdd vdd 0 {vdd}
vlow hlow 0 0

* PFD, PUMP AND FILTER
xbias hlow iref cml vdd 0 bias
xdiode cml cml vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=4 m=4
xpfd ref fdiv up upb dn dnb vdd 0 pfd
xcp up upb dn dnb pump hlow hlow vdd iref vdd 0 charge_pump
xfilter pump vctrl 0 loop_filter
cvar vctrl 0 1p
.ic v(pump)={vdd/2} v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

.tran 2p 40n

* Measured on the third cycle, away from the start-up state.
.meas tran reset_up trig v(up) val={vdd/2} rise=1 td=20n targ v(up) val={vdd/2} fall=1 td=20n
.meas tran reset_dn trig v(dn) val={vdd/2} rise=1 td=20n targ v(dn) val={vdd/2} fall=1 td=20n
.meas tran up_rise when v(up)={vdd/2} rise=1 td=20n
.meas tran upb_fall when v(upb)={vdd/2} fall=1 td=20n
.meas tran up_fall when v(up)={vdd/2} fall=1 td=20n
.meas tran upb_rise when v(upb)={vdd/2} rise=1 td=20n
.meas tran dn_rise when v(dn)={vdd/2} rise=1 td=20n
.meas tran dnb_fall when v(dnb)={vdd/2} fall=1 td=20n
.meas tran dn_fall when v(dn)={vdd/2} fall=1 td=20n
.meas tran dnb_rise when v(dnb)={vdd/2} rise=1 td=20n
.meas tran reset_ps param='(reset_up+reset_dn)*0.5e12'
.meas tran reset_up_ps param='reset_up*1e12'
.meas tran reset_dn_ps param='reset_dn*1e12'
.meas tran skew_up_lead_ps param='(upb_fall-up_rise)*1e12'
.meas tran skew_up_trail_ps param='(upb_rise-up_fall)*1e12'
.meas tran skew_dn_lead_ps param='(dnb_fall-dn_rise)*1e12'
.meas tran skew_dn_trail_ps param='(dnb_rise-dn_fall)*1e12'
.meas tran up_dn_offset_ps param='(dn_rise-up_rise)*1e12'

.end
