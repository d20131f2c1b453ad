dco bench: codes chosen 10% off frequency
=========================================

The bench picks its codes at the start of each run from a kit rhigh and cap_cmim at the corner and the FLL's law with the reservoir term, f = 8/(R_u*C_sub) + 8/(R_u*C_S).
In the first transistor run of the present circuits at the typical corner, coarse 2 and fine 216 gave 736.8 MHz where that law gives 816 MHz, so the top window landed at 754 MHz and the range row could not reach 800 MHz.
The measured frequency is 0.5% above 8/(R_u*C_sub) alone, so the codes are now chosen from that expression.
The weight model keeps the form of the law, and its reservoir term is fitted on three codes of the top band (printed as reservoir_term_mhz), so the remaining codes check the sum.
