# Bias resistor and start-up device

Our first constant-gm resistor (res_high_po_1p41, L = 6 um, about 1.4 kOhm) gave 79 uA instead of 10 uA, because the devices run in strong inversion and the current falls roughly with the square of R. We set res_high_po_0p69 with L = 17 um (about 8.5 kOhm), which gives 10.0 uA at tt. The start-up pull-up was first a pfet_01v8 of W = 0.42 um and L = 20 um. At ss its model has a negative Pclm, which is a fatal parameter error in plain ngspice, so we shortened it to L = 10 um.
