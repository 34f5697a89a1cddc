# Pump current with the bias powered down

With pd high the bias cell sends no current into iref, yet the pump drew 336 uA at tt. The PMOS reference uses a low-voltage cascode, and with no current its cascode gate rises to within a threshold of vdd, so nothing drives the pbias line. Leakage pulled pbias to 0.07 V and turned on the down source and the amplifier's PMOS tail at full strength. We added a weak pfet_01v8_hvt pull-up on pbias, gated by the NMOS cascode bias vcn, which sits near 0.18 V with no current and near 0.94 V in operation. With pd high the pump and bias now draw about 6 uA (ladder and start-up pull-up), and the pull-up moves Idn by less than 0.02 % at tt. The pump bench keeps a powered-down rig to hold this.
