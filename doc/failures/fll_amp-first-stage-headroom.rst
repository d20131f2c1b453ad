fll_amp: input pair at the edge of saturation
=============================================

The first cut gave 45 dB of open-loop gain because the first-stage output sat at 0.52 V and left the input pair with 17 mV above vdsat.
The narrow mirror load and second-stage PMOS needed a large V_SG at their current.
The load and second-stage devices were widened to a current density of about 1.25 uA/um, which raises that node to about 0.7 V.
