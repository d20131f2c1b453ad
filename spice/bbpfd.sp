* ------------------------------------------------------------------------
* bbpfd.sp  Bang-bang phase-frequency detector with arbiter
* ------------------------------------------------------------------------

.subckt bbpfd vdd vss ref fb bb

* ------------------------------------------------------------------------
* ref flag (up)
* ------------------------------------------------------------------------

* precharge and evaluate, wide evaluate stack for a fast flag
xu1  u_x   rst   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xu2  u_a   ref   u_x  vdd sg13_lv_pmos w=0.6u  l=0.13u
xu3  u_a   rst   vss  vss sg13_lv_nmos w=0.4u  l=0.13u
xu4  u_b   u_a   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xu5  u_b   ref   u_y  vss sg13_lv_nmos w=0.8u  l=0.13u
xu6  u_y   u_a   vss  vss sg13_lv_nmos w=0.8u  l=0.13u

* output, drives the arbiter and the both-flags gate
xu7  up    u_b   vdd  vdd sg13_lv_pmos w=2.0u  l=0.13u
xu8  up    u_b   vss  vss sg13_lv_nmos w=1.0u  l=0.13u

* Weak keepers hold u_a and u_b for the up to 10 ns that they would
* otherwise float, which leakage at 125 C would upset. They are long and
* narrow so that the evaluate and reset paths overpower them.
xu9  u_c   u_a   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
xu10 u_c   u_a   vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xu11 u_a   u_c   vdd  vdd sg13_lv_pmos w=0.15u l=0.5u
xu12 u_a   u_c   vss  vss sg13_lv_nmos w=0.15u l=0.5u
xu13 u_b   up    vdd  vdd sg13_lv_pmos w=0.15u l=0.5u
xu14 u_b   up    vss  vss sg13_lv_nmos w=0.15u l=0.5u

* ------------------------------------------------------------------------
* fb flag (dn), a copy of the ref flag
* ------------------------------------------------------------------------

* precharge and evaluate
xd1  d_x   rst   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xd2  d_a   fb    d_x  vdd sg13_lv_pmos w=0.6u  l=0.13u
xd3  d_a   rst   vss  vss sg13_lv_nmos w=0.4u  l=0.13u
xd4  d_b   d_a   vdd  vdd sg13_lv_pmos w=0.6u  l=0.13u
xd5  d_b   fb    d_y  vss sg13_lv_nmos w=0.8u  l=0.13u
xd6  d_y   d_a   vss  vss sg13_lv_nmos w=0.8u  l=0.13u

* output
xd7  dn    d_b   vdd  vdd sg13_lv_pmos w=2.0u  l=0.13u
xd8  dn    d_b   vss  vss sg13_lv_nmos w=1.0u  l=0.13u

* keepers
xd9  d_c   d_a   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
xd10 d_c   d_a   vss  vss sg13_lv_nmos w=0.3u  l=0.13u
xd11 d_a   d_c   vdd  vdd sg13_lv_pmos w=0.15u l=0.5u
xd12 d_a   d_c   vss  vss sg13_lv_nmos w=0.15u l=0.5u
xd13 d_b   dn    vdd  vdd sg13_lv_pmos w=0.15u l=0.5u
xd14 d_b   dn    vss  vss sg13_lv_nmos w=0.15u l=0.5u

* ------------------------------------------------------------------------
* arbiter
* ------------------------------------------------------------------------

* Cross-coupled NAND pair. Pull-ups wider than the stack raise the
* metastable level, which speeds the sense amplifier at ss and -40 C.
xa1  n1    up    vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u
xa2  n1    n2    vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u
xa3  n1    up    a_1  vss sg13_lv_nmos w=1.2u  l=0.13u
xa4  a_1   n2    vss  vss sg13_lv_nmos w=1.2u  l=0.13u
xa5  n2    dn    vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u
xa6  n2    n1    vdd  vdd sg13_lv_pmos w=1.6u  l=0.13u
xa7  n2    dn    a_2  vss sg13_lv_nmos w=1.2u  l=0.13u
xa8  a_2   n1    vss  vss sg13_lv_nmos w=1.2u  l=0.13u

* ------------------------------------------------------------------------
* reset delay
* ------------------------------------------------------------------------

* Both flags high. The stack is split in two with the inputs swapped, so
* up and dn see the same load and the arbiter no offset from it.
xr1  bothb up    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xr2  bothb dn    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xr3  bothb up    r_1  vss sg13_lv_nmos w=1.0u  l=0.13u
xr4  r_1   dn    vss  vss sg13_lv_nmos w=1.0u  l=0.13u
xr5  bothb dn    r_2  vss sg13_lv_nmos w=1.0u  l=0.13u
xr6  r_2   up    vss  vss sg13_lv_nmos w=1.0u  l=0.13u

* capture clock, drives the sense amplifier tail and precharge
xr7  tap   bothb vdd  vdd sg13_lv_pmos w=2.0u  l=0.13u
xr8  tap   bothb vss  vss sg13_lv_nmos w=1.0u  l=0.13u

* The flags are cleared only after the capture has resolved, which for a
* lead of 0.1 ps takes about 600 ps at ss and -40 C.
xr9  r_3   tap   vdd  vdd sg13_lv_pmos w=0.4u  l=0.5u  $ long channel for delay
xr10 r_3   tap   vss  vss sg13_lv_nmos w=0.2u  l=0.5u
xr11 r_4   r_3   vdd  vdd sg13_lv_pmos w=0.4u  l=0.5u
xr12 r_4   r_3   vss  vss sg13_lv_nmos w=0.2u  l=0.5u
xr13 r_5   r_4   vdd  vdd sg13_lv_pmos w=0.4u  l=0.5u
xr14 r_5   r_4   vss  vss sg13_lv_nmos w=0.2u  l=0.5u
xr15 r_6   r_5   vdd  vdd sg13_lv_pmos w=0.4u  l=0.5u
xr16 r_6   r_5   vss  vss sg13_lv_nmos w=0.2u  l=0.5u
xr17 rstb  r_6   vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xr18 rstb  r_6   vss  vss sg13_lv_nmos w=0.5u  l=0.13u
xr19 rst   rstb  vdd  vdd sg13_lv_pmos w=2.0u  l=0.13u
xr20 rst   rstb  vss  vss sg13_lv_nmos w=1.0u  l=0.13u

* ------------------------------------------------------------------------
* capture
* ------------------------------------------------------------------------

* Sense amplifier on n1 and n2, clocked by tap. It resolves what the
* arbiter has not yet resolved, so a lead well under 1 ps still decides.
* Tail and inputs are wide for a fast decision.
xs1  s_t   tap   vss  vss sg13_lv_nmos w=1.5u  l=0.13u
xs2  s_p   n2    s_t  vss sg13_lv_nmos w=1.5u  l=0.13u
xs3  s_q   n1    s_t  vss sg13_lv_nmos w=1.5u  l=0.13u
xs4  sx    sy    s_p  vss sg13_lv_nmos w=1.0u  l=0.13u
xs5  sy    sx    s_q  vss sg13_lv_nmos w=1.0u  l=0.13u
xs6  sx    sy    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xs7  sy    sx    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xs8  sx    tap   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u
xs9  sy    tap   vdd  vdd sg13_lv_pmos w=0.5u  l=0.13u
xs10 s_p   tap   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u
xs11 s_q   tap   vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u

* NAND latch, holds bb while the amplifier precharges, 1 um for the
* logic input and its wire
xc1  bb    sx    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xc2  bb    bbn   vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xc3  bb    sx    c_1  vss sg13_lv_nmos w=1.0u  l=0.13u
xc4  c_1   bbn   vss  vss sg13_lv_nmos w=1.0u  l=0.13u
xc5  bbn   sy    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xc6  bbn   bb    vdd  vdd sg13_lv_pmos w=1.0u  l=0.13u
xc7  bbn   sy    c_2  vss sg13_lv_nmos w=1.0u  l=0.13u
xc8  c_2   bb    vss  vss sg13_lv_nmos w=1.0u  l=0.13u

.ends bbpfd
