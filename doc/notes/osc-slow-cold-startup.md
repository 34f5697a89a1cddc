# Oscillator: start-up margin when slow and cold

At the slow corner with its 1.71 V supply but at -40 C, code 63 with vctrl at 1.31 V gives a small-signal loop gain of only 1.7, against 3.3 at the slow corner's own 125 C. Without a tail source the pairs share the supply as overdrive, and that is least when both thresholds are high, so gm falls further than the swing does. The oscillator still starts and reaches 1.6 V of differential swing at 2.51 GHz there, but the margin of 3 is not met. In trials, an NMOS pair half as wide again raised it only to 2.0 while the current at tt rose to 7.1 mA. A pfet_01v8_lvt pair (160/0.35, its shortest length) gave 3.75 there, with 7.5 mA and 2.87 GHz at code 32 at tt, so that pair, narrowed to meet the 7 mA budget and with the fixed capacitance trimmed, is the likely fix.

The core was later mended with an lvt PMOS pair, as the note on the core's start-up margin when slow and cold describes.
