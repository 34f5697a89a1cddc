# Oscillator: start-up condition in the benches

Starting the transient with `uic` and the tank at plus and minus 0.7 V left every other node at 0 V. The off-switch bias nodes, the park node and the varactor units then settled over 5 to 20 ns and the frequency drifted by 13 MHz inside the measurement window. Lowering the bias resistors to speed this up is not an option, because 20 kohm on the off switches already costs about 2.3 mS of tank conductance at code 0. The benches now run the operating point with `.ic` holding tp and tn 0.09 V either side of vdd/2, so every bias node starts at its DC value and the coil carries about 48 mA at t = 0, which brings the tank to full swing in the first cycle. The frequency measured from 3 to 8 ns is then within 2 MHz of the one measured from 10 to 14 ns, and the sweep's 10 ns points agree with a 20 ns run to 0.2 MHz at code 32.
