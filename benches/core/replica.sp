Suitra core bench: corner scale of R_u, C_u and the bank resistor
* ------------------------------------------------------------------------
* replica.sp  Kit replicas at the corner
* ------------------------------------------------------------------------
.include @HEADER@

* R_u at V_R, and a half-length rppd for the bank resistor's length law
vrt rt 0 dc 0.4
xrt rt 0 0 rppd w=2u l=24.45u
vrh rh 0 dc 0.4
xrh rh 0 0 rppd w=2u l=12.225u

* coarse unit capacitor
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=19.9u l=19.9u

.control
set num_threads=1
op
let r_unit = -0.4/i(vrt)
let r_half = -0.4/i(vrh)
echo "r_unit = $&r_unit"
echo "r_half = $&r_half"
ac lin 1 1e6 1e6
let c_scale = mag(i(vct))/(2*pi*1e6)/0.6e-12
echo "c_scale = $&c_scale"
.endc
.end
