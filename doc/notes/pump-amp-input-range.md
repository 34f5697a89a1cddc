# Amplifier input range and the pfet_01v8 threshold

The unity-gain amplifier must follow the pump node from 0.40 V to VDD - 0.40 V, so it has an NMOS and a PMOS input pair with their outputs tied. A pfet_01v8 with L of 0.5 um or more needs about 1.0 V of gate drive for 1 uA at tt, so a pfet_01v8 pair would stop working near 0.5 V at 1.71 V, below the NMOS pair's lower limit of about 0.8 V. The same threshold in a pfet_01v8 diode load held the NMOS pair's drains near 0.7 V, which left that pair in triode at the high edge. We used pfet_01v8_lvt for the PMOS pair and for the NMOS pair's mirror load, and the two pairs now overlap across the window.
