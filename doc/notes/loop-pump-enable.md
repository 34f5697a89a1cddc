# Transistor run: the pump's enable is slow, and the oscillator's start kicks vctrl

With the pump enabled at the first reference edge, its UP pulses carried 0.5 to 3 fC for the first
five cycles and reached about 110 fC only after 80 ns. The enable releases the cascode gates, whose
MIM filter capacitors charge from the bias diodes through 1 um switches, so the currents ramp over
tens of nanoseconds. In the chip pump_en is set once, after the search, so this costs nothing there,
but it hid the correction in a ten-cycle run. The bench now holds pump_en high from the operating
point, and holds the PFD's latches in the cleared state instead (the PFD has no reset pin).

The same run showed vctrl falling by about 90 mV in the first nanosecond and recovering over tens of
nanoseconds. The tank's start from its initial condition couples through the varactors onto vctrl.
vctrl therefore cannot show the pump's correction within ten cycles, so the bench now reads the
correction as the pump's charge into the filter, times the oscillator's measured slope over the
filter's total capacitance.
