# Dump node and amplifier drive

While only one of up and dn is asserted, the other branch's 100 uA flows into the dump node and the amplifier must carry it. With 40 uA tails the dump node went to a rail in the static bench, the idle branch fell into triode, and its gate lines were kicked through the large cascode devices. The pump currents then took more than 40 ns to recover, which showed as 9 % up/down mismatch at the window edges. We raised each amplifier tail to 120 uA, more than Icp, so the dump node stays within 0.2 V of the pump node, and put 0.8 pF of MIM on the sink, source and cascode gate lines. The mismatch at tt is now under 0.3 % over the window, at a cost of about 80 uA of supply current.
