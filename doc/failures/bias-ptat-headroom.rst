bias: V_R too high at the fast corner
=====================================

With V_R taken from the beta-multiplier current alone, V_R was 0.60 V at 125 C and the regulators of swcap_core were 31 mV short of saturation at the fast corner.
The weak-inversion current is proportional to absolute temperature and the resistor ratio removes only the process spread.
A diode-connected NMOS with a series rhigh now sinks current from vr as its V_GS falls with temperature, so V_R is 0.35, 0.40 and 0.52 V at the slow, typical and fast corners and the least margin at the fast corner is 54 mV.
