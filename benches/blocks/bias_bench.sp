* vigil_bias bench circuit, shared by the bias_*.sp decks

.include ../../build/netlist/vigil_bias.spice

VDD vdda 0 {vdd}
IREF vdda iref 10u

* each output held at its nominal node voltage
VSHIFT shift 0 {vdd - 0.65}
VPRE pre 0 0.55
VAUX aux 0 0.55
VDAC dac 0 0.5

XBIAS iref shift pre aux dac vdda 0 vigil_bias
