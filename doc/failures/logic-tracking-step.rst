Logic bench: lock lost after a supply step and a band hop with the first tracking step
======================================================================================

Once the design parameter files carried the quiet core's FLL noise (-92.2, -92.9 and -92.6 dBc/Hz at 1 MHz at tt, slow and fast, core bench runs of commit 6ee431a), the logic bench's cases supply_step_in_lock and band_hop_in_lock lost lock with the first tracking gains (kp 208 and ki 104 in the first register units, 0.070 fine LSB at coarse 2), and the temperature ramp was not held after clk_out was enabled.

The proportional step K_P·β·T_ref of about 0.8 ps was below the DCO's random walk over one reference period, about 2.0 ps at -92 dBc/Hz (design review, finding 36), so the loop slewed instead of tracking. The GAIN register's 8-bit kp field could not hold twice the first value.

The GAIN fields now count in four times their first units (kp in 2^-10 and ki in 2^-16 fine LSB per 1024 c_f of C_sub), and the model sets kp from each corner's walk, computed from the FLL noise through one pole at the FLL's crossover, with K_I = K_P/128. On the design files kp is 131, 120 and 142 at tt, slow and fast. supply_step_in_lock and band_hop_in_lock then pass (logic bench run of commit ab24063). The temperature ramp still fails, for another cause (failure note "Temperature ramp: the hop's residue is pulled in boost cycles and lock is lost").
