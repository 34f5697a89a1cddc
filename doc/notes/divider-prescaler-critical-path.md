# Divider: FF2 to FF1 path in the prescaler

At 4.1 GHz at ss with mc low, the prescaler divided by 5. Node q2b carried the output driver, the q2 inverter and the FF3 input, and the path from ck through q2b and q2 to the rise of x1 took about 234 ps of the 244 ps period, so FF1 missed the state after 000. The output is now taken from q1 through a small pre-driver, the q2 pfet sits next to x1 in the FF1 stack, and the q2 inverter uses a 1.5 µm nfet_01v8_lvt for its falling edge. The prescaler then divides correctly to 4.5 GHz at ss. With nfet_01v8 in place of nfet_01v8_lvt, it still divides correctly at 4.1 GHz but fails at 4.5 GHz, so we kept the lvt devices for that margin.
