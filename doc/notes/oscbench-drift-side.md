# Oscillator bench: the side of the search error at ff

The temperature runs place the request a search error (10.6 MHz) off the chosen code's frequency, on the side that the code's drift to the other temperature widens. The side comes from one point, the chosen code at its calibration level but at the other temperature. At ff that drift is within noise, and the side it picks decides the row.

At ff, code 33 chosen at -40 C gives 3.00440 GHz at the cold level of 1.1862 V. At 125 C its curve is nearly flat above 1 V:

| vctrl at 125 C | 1.636 V | 1.435 V | 0.982 V | 0.492 V | 0.298 V |
|---|---|---|---|---|---|
| Frequency | 3.00098 GHz | 3.00171 GHz | 3.00873 GHz | 3.04451 GHz | 3.05708 GHz |

The point at the other temperature landed at 1.2301 V and read 3.00309 GHz, a drift of -1.3 MHz, so the bench requested 3.0150 GHz and found the lock point at 0.896 V, 496 mV inside the window. Read off the curve above at exactly 1.1862 V, the same code gives about 3.0056 GHz, a drift of +1.2 MHz. The bench then requests 2.9938 GHz, which lies under the whole curve at 125 C, and the margin becomes -752 mV (lock point 2.24 V along the secant).

A request 10.6 MHz under the chosen code therefore cannot be held at 125 C at ff, and temperature_hold read 496 mV only because a 1 MHz drift came out negative. The bench now judges both sides of the search error and takes the smaller margin, as the row's "worst error" asks. At tt the drift is about 50 MHz, so the other side lies further inside the window and the figure stays 153.3 mV. At ff it gives about -752 mV, and the row, already open at ss, is open at ff too.
