Suitra model bench: corner scale of the unit resistor and coarse capacitor
* ------------------------------------------------------------------------
* predict.sp  Corner scale of R_u and C_u
* ------------------------------------------------------------------------
.include @HEADER@

vrt rt 0 dc 0.4 ac 1
xrt rt 0 0 rppd w=2u l=24.45u
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=19.9u l=19.9u

.control
set num_threads=1
ac lin 1 1e6 1e6
let r_unit = -1/real(i(vrt))
let c_scale = mag(i(vct))/(2*pi*1e6)/0.6e-12
echo "r_unit = $&r_unit"
echo "c_scale = $&c_scale"
.endc
.end
