# Output buffer: first inverters biased from a replica

The first CMOS inverters were AC-coupled to the CML outputs and biased through resistors from one shared replica inverter (input tied to output). The nominal duty cycle at tt was 50.4 %, but ten fixed-seed mismatch samples spread from 46.9 % to 54.1 % (sigma 2.2 %). Each inverter sees only about 0.26 V of swing, so a few millivolts between its own switching point and the replica's move its edges by several picoseconds. Each first inverter now has its own 21 kohm res_high_po from output to input, so its input rests at the mean of its own output and the feedback reduces the effect of its offset. With that change the ten samples span 49.9 % to 51.1 % at tt (sigma 0.42 %), and the replica is gone.
