dco testbench: power-on, FLL sign, fine step, carries, bands and supply step in one transient
* ------------------------------------------------------------------------
* dco.sp  DCO from power-on through code and supply steps
* ------------------------------------------------------------------------
.include spice/dco.sp

* ------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------
* Every code, select and enable level follows the supply, as the logic
* driving them does, so the codes stay frozen through the supply step.
* ------------------------------------------------------------ stimulus begin
* written by benches/dco_schedule.sh from its table
.param cc_on=0 ff_on=0 rs_on=3
.param cc_top=0 ff_top=0 rs_top=3
.param cc_c127=0 ff_c127=0 rs_c127=3
.param cc_c128=0 ff_c128=0 rs_c128=3
.param cc_c255=0 ff_c255=0 rs_c255=3
.param cc_c256=0 ff_c256=0 rs_c256=3
.param cc_up=0 ff_up=0 rs_up=3
.param cc_down=0 ff_down=0 rs_down=3
.param cc_mid=0 ff_mid=0 rs_mid=3
.param cc_low=0 ff_low=0 rs_low=3

* supply and enable
vdd vdd 0 pwl(0 0 50n {vdd}
+ 5800000p {vdd*1.00} 5805000p {vdd*1.05}
+ 6700000p {vdd*1.05} 6705000p {vdd*0.95}
+ 7600000p {vdd*0.95} 7605000p {vdd*1.00})
ven ens 0 pwl(0 0 60000p 0 60030p {vdd}
+ 5800000p {vdd*1.00} 5805000p {vdd*1.05}
+ 6700000p {vdd*1.05} 6705000p {vdd*0.95}
+ 7600000p {vdd*0.95} 7605000p {vdd*1.00})
ren ens en 1k

* range select
vr1 r1s 0 pwl(0 0 50n {vdd*(floor(rs_on/2)-2*floor(rs_on/4))}
+ 1300000p {vdd*1.00*(floor(rs_on/2)-2*floor(rs_on/4))} 1300030p {vdd*1.00*(floor(rs_top/2)-2*floor(rs_top/4))}
+ 2200000p {vdd*1.00*(floor(rs_top/2)-2*floor(rs_top/4))} 2200030p {vdd*1.00*(floor(rs_c127/2)-2*floor(rs_c127/4))}
+ 3100000p {vdd*1.00*(floor(rs_c127/2)-2*floor(rs_c127/4))} 3100030p {vdd*1.00*(floor(rs_c128/2)-2*floor(rs_c128/4))}
+ 4000000p {vdd*1.00*(floor(rs_c128/2)-2*floor(rs_c128/4))} 4000030p {vdd*1.00*(floor(rs_c255/2)-2*floor(rs_c255/4))}
+ 4900000p {vdd*1.00*(floor(rs_c255/2)-2*floor(rs_c255/4))} 4900030p {vdd*1.00*(floor(rs_c256/2)-2*floor(rs_c256/4))}
+ 5800000p {vdd*1.00*(floor(rs_c256/2)-2*floor(rs_c256/4))} 5805000p {vdd*1.05*(floor(rs_up/2)-2*floor(rs_up/4))}
+ 6700000p {vdd*1.05*(floor(rs_up/2)-2*floor(rs_up/4))} 6705000p {vdd*0.95*(floor(rs_down/2)-2*floor(rs_down/4))}
+ 7600000p {vdd*0.95*(floor(rs_down/2)-2*floor(rs_down/4))} 7605000p {vdd*1.00*(floor(rs_mid/2)-2*floor(rs_mid/4))}
+ 8600000p {vdd*1.00*(floor(rs_mid/2)-2*floor(rs_mid/4))} 8600030p {vdd*1.00*(floor(rs_low/2)-2*floor(rs_low/4))})
rr1 r1s rsel1 1k
vr0 r0s 0 pwl(0 0 50n {vdd*(floor(rs_on/1)-2*floor(rs_on/2))}
+ 1300000p {vdd*1.00*(floor(rs_on/1)-2*floor(rs_on/2))} 1300030p {vdd*1.00*(floor(rs_top/1)-2*floor(rs_top/2))}
+ 2200000p {vdd*1.00*(floor(rs_top/1)-2*floor(rs_top/2))} 2200030p {vdd*1.00*(floor(rs_c127/1)-2*floor(rs_c127/2))}
+ 3100000p {vdd*1.00*(floor(rs_c127/1)-2*floor(rs_c127/2))} 3100030p {vdd*1.00*(floor(rs_c128/1)-2*floor(rs_c128/2))}
+ 4000000p {vdd*1.00*(floor(rs_c128/1)-2*floor(rs_c128/2))} 4000030p {vdd*1.00*(floor(rs_c255/1)-2*floor(rs_c255/2))}
+ 4900000p {vdd*1.00*(floor(rs_c255/1)-2*floor(rs_c255/2))} 4900030p {vdd*1.00*(floor(rs_c256/1)-2*floor(rs_c256/2))}
+ 5800000p {vdd*1.00*(floor(rs_c256/1)-2*floor(rs_c256/2))} 5805000p {vdd*1.05*(floor(rs_up/1)-2*floor(rs_up/2))}
+ 6700000p {vdd*1.05*(floor(rs_up/1)-2*floor(rs_up/2))} 6705000p {vdd*0.95*(floor(rs_down/1)-2*floor(rs_down/2))}
+ 7600000p {vdd*0.95*(floor(rs_down/1)-2*floor(rs_down/2))} 7605000p {vdd*1.00*(floor(rs_mid/1)-2*floor(rs_mid/2))}
+ 8600000p {vdd*1.00*(floor(rs_mid/1)-2*floor(rs_mid/2))} 8600030p {vdd*1.00*(floor(rs_low/1)-2*floor(rs_low/2))})
rr0 r0s rsel0 1k

* coarse and fine codes
vk4 k4s 0 pwl(0 0 50n {vdd*(floor(cc_on/16)-2*floor(cc_on/32))}
+ 1300000p {vdd*1.00*(floor(cc_on/16)-2*floor(cc_on/32))} 1300030p {vdd*1.00*(floor(cc_top/16)-2*floor(cc_top/32))}
+ 2200000p {vdd*1.00*(floor(cc_top/16)-2*floor(cc_top/32))} 2200030p {vdd*1.00*(floor(cc_c127/16)-2*floor(cc_c127/32))}
+ 3100000p {vdd*1.00*(floor(cc_c127/16)-2*floor(cc_c127/32))} 3100030p {vdd*1.00*(floor(cc_c128/16)-2*floor(cc_c128/32))}
+ 4000000p {vdd*1.00*(floor(cc_c128/16)-2*floor(cc_c128/32))} 4000030p {vdd*1.00*(floor(cc_c255/16)-2*floor(cc_c255/32))}
+ 4900000p {vdd*1.00*(floor(cc_c255/16)-2*floor(cc_c255/32))} 4900030p {vdd*1.00*(floor(cc_c256/16)-2*floor(cc_c256/32))}
+ 5800000p {vdd*1.00*(floor(cc_c256/16)-2*floor(cc_c256/32))} 5805000p {vdd*1.05*(floor(cc_up/16)-2*floor(cc_up/32))}
+ 6700000p {vdd*1.05*(floor(cc_up/16)-2*floor(cc_up/32))} 6705000p {vdd*0.95*(floor(cc_down/16)-2*floor(cc_down/32))}
+ 7600000p {vdd*0.95*(floor(cc_down/16)-2*floor(cc_down/32))} 7605000p {vdd*1.00*(floor(cc_mid/16)-2*floor(cc_mid/32))}
+ 8600000p {vdd*1.00*(floor(cc_mid/16)-2*floor(cc_mid/32))} 8600030p {vdd*1.00*(floor(cc_low/16)-2*floor(cc_low/32))})
rk4 k4s coarse4 1k
vk3 k3s 0 pwl(0 0 50n {vdd*(floor(cc_on/8)-2*floor(cc_on/16))}
+ 1300000p {vdd*1.00*(floor(cc_on/8)-2*floor(cc_on/16))} 1300030p {vdd*1.00*(floor(cc_top/8)-2*floor(cc_top/16))}
+ 2200000p {vdd*1.00*(floor(cc_top/8)-2*floor(cc_top/16))} 2200030p {vdd*1.00*(floor(cc_c127/8)-2*floor(cc_c127/16))}
+ 3100000p {vdd*1.00*(floor(cc_c127/8)-2*floor(cc_c127/16))} 3100030p {vdd*1.00*(floor(cc_c128/8)-2*floor(cc_c128/16))}
+ 4000000p {vdd*1.00*(floor(cc_c128/8)-2*floor(cc_c128/16))} 4000030p {vdd*1.00*(floor(cc_c255/8)-2*floor(cc_c255/16))}
+ 4900000p {vdd*1.00*(floor(cc_c255/8)-2*floor(cc_c255/16))} 4900030p {vdd*1.00*(floor(cc_c256/8)-2*floor(cc_c256/16))}
+ 5800000p {vdd*1.00*(floor(cc_c256/8)-2*floor(cc_c256/16))} 5805000p {vdd*1.05*(floor(cc_up/8)-2*floor(cc_up/16))}
+ 6700000p {vdd*1.05*(floor(cc_up/8)-2*floor(cc_up/16))} 6705000p {vdd*0.95*(floor(cc_down/8)-2*floor(cc_down/16))}
+ 7600000p {vdd*0.95*(floor(cc_down/8)-2*floor(cc_down/16))} 7605000p {vdd*1.00*(floor(cc_mid/8)-2*floor(cc_mid/16))}
+ 8600000p {vdd*1.00*(floor(cc_mid/8)-2*floor(cc_mid/16))} 8600030p {vdd*1.00*(floor(cc_low/8)-2*floor(cc_low/16))})
rk3 k3s coarse3 1k
vk2 k2s 0 pwl(0 0 50n {vdd*(floor(cc_on/4)-2*floor(cc_on/8))}
+ 1300000p {vdd*1.00*(floor(cc_on/4)-2*floor(cc_on/8))} 1300030p {vdd*1.00*(floor(cc_top/4)-2*floor(cc_top/8))}
+ 2200000p {vdd*1.00*(floor(cc_top/4)-2*floor(cc_top/8))} 2200030p {vdd*1.00*(floor(cc_c127/4)-2*floor(cc_c127/8))}
+ 3100000p {vdd*1.00*(floor(cc_c127/4)-2*floor(cc_c127/8))} 3100030p {vdd*1.00*(floor(cc_c128/4)-2*floor(cc_c128/8))}
+ 4000000p {vdd*1.00*(floor(cc_c128/4)-2*floor(cc_c128/8))} 4000030p {vdd*1.00*(floor(cc_c255/4)-2*floor(cc_c255/8))}
+ 4900000p {vdd*1.00*(floor(cc_c255/4)-2*floor(cc_c255/8))} 4900030p {vdd*1.00*(floor(cc_c256/4)-2*floor(cc_c256/8))}
+ 5800000p {vdd*1.00*(floor(cc_c256/4)-2*floor(cc_c256/8))} 5805000p {vdd*1.05*(floor(cc_up/4)-2*floor(cc_up/8))}
+ 6700000p {vdd*1.05*(floor(cc_up/4)-2*floor(cc_up/8))} 6705000p {vdd*0.95*(floor(cc_down/4)-2*floor(cc_down/8))}
+ 7600000p {vdd*0.95*(floor(cc_down/4)-2*floor(cc_down/8))} 7605000p {vdd*1.00*(floor(cc_mid/4)-2*floor(cc_mid/8))}
+ 8600000p {vdd*1.00*(floor(cc_mid/4)-2*floor(cc_mid/8))} 8600030p {vdd*1.00*(floor(cc_low/4)-2*floor(cc_low/8))})
rk2 k2s coarse2 1k
vk1 k1s 0 pwl(0 0 50n {vdd*(floor(cc_on/2)-2*floor(cc_on/4))}
+ 1300000p {vdd*1.00*(floor(cc_on/2)-2*floor(cc_on/4))} 1300030p {vdd*1.00*(floor(cc_top/2)-2*floor(cc_top/4))}
+ 2200000p {vdd*1.00*(floor(cc_top/2)-2*floor(cc_top/4))} 2200030p {vdd*1.00*(floor(cc_c127/2)-2*floor(cc_c127/4))}
+ 3100000p {vdd*1.00*(floor(cc_c127/2)-2*floor(cc_c127/4))} 3100030p {vdd*1.00*(floor(cc_c128/2)-2*floor(cc_c128/4))}
+ 4000000p {vdd*1.00*(floor(cc_c128/2)-2*floor(cc_c128/4))} 4000030p {vdd*1.00*(floor(cc_c255/2)-2*floor(cc_c255/4))}
+ 4900000p {vdd*1.00*(floor(cc_c255/2)-2*floor(cc_c255/4))} 4900030p {vdd*1.00*(floor(cc_c256/2)-2*floor(cc_c256/4))}
+ 5800000p {vdd*1.00*(floor(cc_c256/2)-2*floor(cc_c256/4))} 5805000p {vdd*1.05*(floor(cc_up/2)-2*floor(cc_up/4))}
+ 6700000p {vdd*1.05*(floor(cc_up/2)-2*floor(cc_up/4))} 6705000p {vdd*0.95*(floor(cc_down/2)-2*floor(cc_down/4))}
+ 7600000p {vdd*0.95*(floor(cc_down/2)-2*floor(cc_down/4))} 7605000p {vdd*1.00*(floor(cc_mid/2)-2*floor(cc_mid/4))}
+ 8600000p {vdd*1.00*(floor(cc_mid/2)-2*floor(cc_mid/4))} 8600030p {vdd*1.00*(floor(cc_low/2)-2*floor(cc_low/4))})
rk1 k1s coarse1 1k
vk0 k0s 0 pwl(0 0 50n {vdd*(floor(cc_on/1)-2*floor(cc_on/2))}
+ 1300000p {vdd*1.00*(floor(cc_on/1)-2*floor(cc_on/2))} 1300030p {vdd*1.00*(floor(cc_top/1)-2*floor(cc_top/2))}
+ 2200000p {vdd*1.00*(floor(cc_top/1)-2*floor(cc_top/2))} 2200030p {vdd*1.00*(floor(cc_c127/1)-2*floor(cc_c127/2))}
+ 3100000p {vdd*1.00*(floor(cc_c127/1)-2*floor(cc_c127/2))} 3100030p {vdd*1.00*(floor(cc_c128/1)-2*floor(cc_c128/2))}
+ 4000000p {vdd*1.00*(floor(cc_c128/1)-2*floor(cc_c128/2))} 4000030p {vdd*1.00*(floor(cc_c255/1)-2*floor(cc_c255/2))}
+ 4900000p {vdd*1.00*(floor(cc_c255/1)-2*floor(cc_c255/2))} 4900030p {vdd*1.00*(floor(cc_c256/1)-2*floor(cc_c256/2))}
+ 5800000p {vdd*1.00*(floor(cc_c256/1)-2*floor(cc_c256/2))} 5805000p {vdd*1.05*(floor(cc_up/1)-2*floor(cc_up/2))}
+ 6700000p {vdd*1.05*(floor(cc_up/1)-2*floor(cc_up/2))} 6705000p {vdd*0.95*(floor(cc_down/1)-2*floor(cc_down/2))}
+ 7600000p {vdd*0.95*(floor(cc_down/1)-2*floor(cc_down/2))} 7605000p {vdd*1.00*(floor(cc_mid/1)-2*floor(cc_mid/2))}
+ 8600000p {vdd*1.00*(floor(cc_mid/1)-2*floor(cc_mid/2))} 8600030p {vdd*1.00*(floor(cc_low/1)-2*floor(cc_low/2))})
rk0 k0s coarse0 1k
vj8 j8s 0 pwl(0 0 50n {vdd*(floor(ff_on/256)-2*floor(ff_on/512))}
+ 1300000p {vdd*1.00*(floor(ff_on/256)-2*floor(ff_on/512))} 1300030p {vdd*1.00*(floor(ff_top/256)-2*floor(ff_top/512))}
+ 2200000p {vdd*1.00*(floor(ff_top/256)-2*floor(ff_top/512))} 2200030p {vdd*1.00*(floor(ff_c127/256)-2*floor(ff_c127/512))}
+ 3100000p {vdd*1.00*(floor(ff_c127/256)-2*floor(ff_c127/512))} 3100030p {vdd*1.00*(floor(ff_c128/256)-2*floor(ff_c128/512))}
+ 4000000p {vdd*1.00*(floor(ff_c128/256)-2*floor(ff_c128/512))} 4000030p {vdd*1.00*(floor(ff_c255/256)-2*floor(ff_c255/512))}
+ 4900000p {vdd*1.00*(floor(ff_c255/256)-2*floor(ff_c255/512))} 4900030p {vdd*1.00*(floor(ff_c256/256)-2*floor(ff_c256/512))}
+ 5800000p {vdd*1.00*(floor(ff_c256/256)-2*floor(ff_c256/512))} 5805000p {vdd*1.05*(floor(ff_up/256)-2*floor(ff_up/512))}
+ 6700000p {vdd*1.05*(floor(ff_up/256)-2*floor(ff_up/512))} 6705000p {vdd*0.95*(floor(ff_down/256)-2*floor(ff_down/512))}
+ 7600000p {vdd*0.95*(floor(ff_down/256)-2*floor(ff_down/512))} 7605000p {vdd*1.00*(floor(ff_mid/256)-2*floor(ff_mid/512))}
+ 8600000p {vdd*1.00*(floor(ff_mid/256)-2*floor(ff_mid/512))} 8600030p {vdd*1.00*(floor(ff_low/256)-2*floor(ff_low/512))})
rj8 j8s fine8 1k
vj7 j7s 0 pwl(0 0 50n {vdd*(floor(ff_on/128)-2*floor(ff_on/256))}
+ 1300000p {vdd*1.00*(floor(ff_on/128)-2*floor(ff_on/256))} 1300030p {vdd*1.00*(floor(ff_top/128)-2*floor(ff_top/256))}
+ 2200000p {vdd*1.00*(floor(ff_top/128)-2*floor(ff_top/256))} 2200030p {vdd*1.00*(floor(ff_c127/128)-2*floor(ff_c127/256))}
+ 3100000p {vdd*1.00*(floor(ff_c127/128)-2*floor(ff_c127/256))} 3100030p {vdd*1.00*(floor(ff_c128/128)-2*floor(ff_c128/256))}
+ 4000000p {vdd*1.00*(floor(ff_c128/128)-2*floor(ff_c128/256))} 4000030p {vdd*1.00*(floor(ff_c255/128)-2*floor(ff_c255/256))}
+ 4900000p {vdd*1.00*(floor(ff_c255/128)-2*floor(ff_c255/256))} 4900030p {vdd*1.00*(floor(ff_c256/128)-2*floor(ff_c256/256))}
+ 5800000p {vdd*1.00*(floor(ff_c256/128)-2*floor(ff_c256/256))} 5805000p {vdd*1.05*(floor(ff_up/128)-2*floor(ff_up/256))}
+ 6700000p {vdd*1.05*(floor(ff_up/128)-2*floor(ff_up/256))} 6705000p {vdd*0.95*(floor(ff_down/128)-2*floor(ff_down/256))}
+ 7600000p {vdd*0.95*(floor(ff_down/128)-2*floor(ff_down/256))} 7605000p {vdd*1.00*(floor(ff_mid/128)-2*floor(ff_mid/256))}
+ 8600000p {vdd*1.00*(floor(ff_mid/128)-2*floor(ff_mid/256))} 8600030p {vdd*1.00*(floor(ff_low/128)-2*floor(ff_low/256))})
rj7 j7s fine7 1k
vj6 j6s 0 pwl(0 0 50n {vdd*(floor(ff_on/64)-2*floor(ff_on/128))}
+ 1300000p {vdd*1.00*(floor(ff_on/64)-2*floor(ff_on/128))} 1300030p {vdd*1.00*(floor(ff_top/64)-2*floor(ff_top/128))}
+ 2200000p {vdd*1.00*(floor(ff_top/64)-2*floor(ff_top/128))} 2200030p {vdd*1.00*(floor(ff_c127/64)-2*floor(ff_c127/128))}
+ 3100000p {vdd*1.00*(floor(ff_c127/64)-2*floor(ff_c127/128))} 3100030p {vdd*1.00*(floor(ff_c128/64)-2*floor(ff_c128/128))}
+ 4000000p {vdd*1.00*(floor(ff_c128/64)-2*floor(ff_c128/128))} 4000030p {vdd*1.00*(floor(ff_c255/64)-2*floor(ff_c255/128))}
+ 4900000p {vdd*1.00*(floor(ff_c255/64)-2*floor(ff_c255/128))} 4900030p {vdd*1.00*(floor(ff_c256/64)-2*floor(ff_c256/128))}
+ 5800000p {vdd*1.00*(floor(ff_c256/64)-2*floor(ff_c256/128))} 5805000p {vdd*1.05*(floor(ff_up/64)-2*floor(ff_up/128))}
+ 6700000p {vdd*1.05*(floor(ff_up/64)-2*floor(ff_up/128))} 6705000p {vdd*0.95*(floor(ff_down/64)-2*floor(ff_down/128))}
+ 7600000p {vdd*0.95*(floor(ff_down/64)-2*floor(ff_down/128))} 7605000p {vdd*1.00*(floor(ff_mid/64)-2*floor(ff_mid/128))}
+ 8600000p {vdd*1.00*(floor(ff_mid/64)-2*floor(ff_mid/128))} 8600030p {vdd*1.00*(floor(ff_low/64)-2*floor(ff_low/128))})
rj6 j6s fine6 1k
vj5 j5s 0 pwl(0 0 50n {vdd*(floor(ff_on/32)-2*floor(ff_on/64))}
+ 1300000p {vdd*1.00*(floor(ff_on/32)-2*floor(ff_on/64))} 1300030p {vdd*1.00*(floor(ff_top/32)-2*floor(ff_top/64))}
+ 2200000p {vdd*1.00*(floor(ff_top/32)-2*floor(ff_top/64))} 2200030p {vdd*1.00*(floor(ff_c127/32)-2*floor(ff_c127/64))}
+ 3100000p {vdd*1.00*(floor(ff_c127/32)-2*floor(ff_c127/64))} 3100030p {vdd*1.00*(floor(ff_c128/32)-2*floor(ff_c128/64))}
+ 4000000p {vdd*1.00*(floor(ff_c128/32)-2*floor(ff_c128/64))} 4000030p {vdd*1.00*(floor(ff_c255/32)-2*floor(ff_c255/64))}
+ 4900000p {vdd*1.00*(floor(ff_c255/32)-2*floor(ff_c255/64))} 4900030p {vdd*1.00*(floor(ff_c256/32)-2*floor(ff_c256/64))}
+ 5800000p {vdd*1.00*(floor(ff_c256/32)-2*floor(ff_c256/64))} 5805000p {vdd*1.05*(floor(ff_up/32)-2*floor(ff_up/64))}
+ 6700000p {vdd*1.05*(floor(ff_up/32)-2*floor(ff_up/64))} 6705000p {vdd*0.95*(floor(ff_down/32)-2*floor(ff_down/64))}
+ 7600000p {vdd*0.95*(floor(ff_down/32)-2*floor(ff_down/64))} 7605000p {vdd*1.00*(floor(ff_mid/32)-2*floor(ff_mid/64))}
+ 8600000p {vdd*1.00*(floor(ff_mid/32)-2*floor(ff_mid/64))} 8600030p {vdd*1.00*(floor(ff_low/32)-2*floor(ff_low/64))})
rj5 j5s fine5 1k
vj4 j4s 0 pwl(0 0 50n {vdd*(floor(ff_on/16)-2*floor(ff_on/32))}
+ 1300000p {vdd*1.00*(floor(ff_on/16)-2*floor(ff_on/32))} 1300030p {vdd*1.00*(floor(ff_top/16)-2*floor(ff_top/32))}
+ 2200000p {vdd*1.00*(floor(ff_top/16)-2*floor(ff_top/32))} 2200030p {vdd*1.00*(floor(ff_c127/16)-2*floor(ff_c127/32))}
+ 3100000p {vdd*1.00*(floor(ff_c127/16)-2*floor(ff_c127/32))} 3100030p {vdd*1.00*(floor(ff_c128/16)-2*floor(ff_c128/32))}
+ 4000000p {vdd*1.00*(floor(ff_c128/16)-2*floor(ff_c128/32))} 4000030p {vdd*1.00*(floor(ff_c255/16)-2*floor(ff_c255/32))}
+ 4900000p {vdd*1.00*(floor(ff_c255/16)-2*floor(ff_c255/32))} 4900030p {vdd*1.00*(floor(ff_c256/16)-2*floor(ff_c256/32))}
+ 5800000p {vdd*1.00*(floor(ff_c256/16)-2*floor(ff_c256/32))} 5805000p {vdd*1.05*(floor(ff_up/16)-2*floor(ff_up/32))}
+ 6700000p {vdd*1.05*(floor(ff_up/16)-2*floor(ff_up/32))} 6705000p {vdd*0.95*(floor(ff_down/16)-2*floor(ff_down/32))}
+ 7600000p {vdd*0.95*(floor(ff_down/16)-2*floor(ff_down/32))} 7605000p {vdd*1.00*(floor(ff_mid/16)-2*floor(ff_mid/32))}
+ 8600000p {vdd*1.00*(floor(ff_mid/16)-2*floor(ff_mid/32))} 8600030p {vdd*1.00*(floor(ff_low/16)-2*floor(ff_low/32))})
rj4 j4s fine4 1k
vj3 j3s 0 pwl(0 0 50n {vdd*(floor(ff_on/8)-2*floor(ff_on/16))}
+ 1300000p {vdd*1.00*(floor(ff_on/8)-2*floor(ff_on/16))} 1300030p {vdd*1.00*(floor(ff_top/8)-2*floor(ff_top/16))}
+ 2200000p {vdd*1.00*(floor(ff_top/8)-2*floor(ff_top/16))} 2200030p {vdd*1.00*(floor(ff_c127/8)-2*floor(ff_c127/16))}
+ 3100000p {vdd*1.00*(floor(ff_c127/8)-2*floor(ff_c127/16))} 3100030p {vdd*1.00*(floor(ff_c128/8)-2*floor(ff_c128/16))}
+ 4000000p {vdd*1.00*(floor(ff_c128/8)-2*floor(ff_c128/16))} 4000030p {vdd*1.00*(floor(ff_c255/8)-2*floor(ff_c255/16))}
+ 4900000p {vdd*1.00*(floor(ff_c255/8)-2*floor(ff_c255/16))} 4900030p {vdd*1.00*(floor(ff_c256/8)-2*floor(ff_c256/16))}
+ 5800000p {vdd*1.00*(floor(ff_c256/8)-2*floor(ff_c256/16))} 5805000p {vdd*1.05*(floor(ff_up/8)-2*floor(ff_up/16))}
+ 6700000p {vdd*1.05*(floor(ff_up/8)-2*floor(ff_up/16))} 6705000p {vdd*0.95*(floor(ff_down/8)-2*floor(ff_down/16))}
+ 7600000p {vdd*0.95*(floor(ff_down/8)-2*floor(ff_down/16))} 7605000p {vdd*1.00*(floor(ff_mid/8)-2*floor(ff_mid/16))}
+ 8600000p {vdd*1.00*(floor(ff_mid/8)-2*floor(ff_mid/16))} 8600030p {vdd*1.00*(floor(ff_low/8)-2*floor(ff_low/16))})
rj3 j3s fine3 1k
vj2 j2s 0 pwl(0 0 50n {vdd*(floor(ff_on/4)-2*floor(ff_on/8))}
+ 1300000p {vdd*1.00*(floor(ff_on/4)-2*floor(ff_on/8))} 1300030p {vdd*1.00*(floor(ff_top/4)-2*floor(ff_top/8))}
+ 2200000p {vdd*1.00*(floor(ff_top/4)-2*floor(ff_top/8))} 2200030p {vdd*1.00*(floor(ff_c127/4)-2*floor(ff_c127/8))}
+ 3100000p {vdd*1.00*(floor(ff_c127/4)-2*floor(ff_c127/8))} 3100030p {vdd*1.00*(floor(ff_c128/4)-2*floor(ff_c128/8))}
+ 4000000p {vdd*1.00*(floor(ff_c128/4)-2*floor(ff_c128/8))} 4000030p {vdd*1.00*(floor(ff_c255/4)-2*floor(ff_c255/8))}
+ 4900000p {vdd*1.00*(floor(ff_c255/4)-2*floor(ff_c255/8))} 4900030p {vdd*1.00*(floor(ff_c256/4)-2*floor(ff_c256/8))}
+ 5800000p {vdd*1.00*(floor(ff_c256/4)-2*floor(ff_c256/8))} 5805000p {vdd*1.05*(floor(ff_up/4)-2*floor(ff_up/8))}
+ 6700000p {vdd*1.05*(floor(ff_up/4)-2*floor(ff_up/8))} 6705000p {vdd*0.95*(floor(ff_down/4)-2*floor(ff_down/8))}
+ 7600000p {vdd*0.95*(floor(ff_down/4)-2*floor(ff_down/8))} 7605000p {vdd*1.00*(floor(ff_mid/4)-2*floor(ff_mid/8))}
+ 8600000p {vdd*1.00*(floor(ff_mid/4)-2*floor(ff_mid/8))} 8600030p {vdd*1.00*(floor(ff_low/4)-2*floor(ff_low/8))})
rj2 j2s fine2 1k
vj1 j1s 0 pwl(0 0 50n {vdd*(floor(ff_on/2)-2*floor(ff_on/4))}
+ 1300000p {vdd*1.00*(floor(ff_on/2)-2*floor(ff_on/4))} 1300030p {vdd*1.00*(floor(ff_top/2)-2*floor(ff_top/4))}
+ 2200000p {vdd*1.00*(floor(ff_top/2)-2*floor(ff_top/4))} 2200030p {vdd*1.00*(floor(ff_c127/2)-2*floor(ff_c127/4))}
+ 3100000p {vdd*1.00*(floor(ff_c127/2)-2*floor(ff_c127/4))} 3100030p {vdd*1.00*(floor(ff_c128/2)-2*floor(ff_c128/4))}
+ 4000000p {vdd*1.00*(floor(ff_c128/2)-2*floor(ff_c128/4))} 4000030p {vdd*1.00*(floor(ff_c255/2)-2*floor(ff_c255/4))}
+ 4900000p {vdd*1.00*(floor(ff_c255/2)-2*floor(ff_c255/4))} 4900030p {vdd*1.00*(floor(ff_c256/2)-2*floor(ff_c256/4))}
+ 5800000p {vdd*1.00*(floor(ff_c256/2)-2*floor(ff_c256/4))} 5805000p {vdd*1.05*(floor(ff_up/2)-2*floor(ff_up/4))}
+ 6700000p {vdd*1.05*(floor(ff_up/2)-2*floor(ff_up/4))} 6705000p {vdd*0.95*(floor(ff_down/2)-2*floor(ff_down/4))}
+ 7600000p {vdd*0.95*(floor(ff_down/2)-2*floor(ff_down/4))} 7605000p {vdd*1.00*(floor(ff_mid/2)-2*floor(ff_mid/4))}
+ 8600000p {vdd*1.00*(floor(ff_mid/2)-2*floor(ff_mid/4))} 8600030p {vdd*1.00*(floor(ff_low/2)-2*floor(ff_low/4))})
rj1 j1s fine1 1k
vj0 j0s 0 pwl(0 0 50n {vdd*(floor(ff_on/1)-2*floor(ff_on/2))}
+ 1300000p {vdd*1.00*(floor(ff_on/1)-2*floor(ff_on/2))} 1300030p {vdd*1.00*(floor(ff_top/1)-2*floor(ff_top/2))}
+ 2200000p {vdd*1.00*(floor(ff_top/1)-2*floor(ff_top/2))} 2200030p {vdd*1.00*(floor(ff_c127/1)-2*floor(ff_c127/2))}
+ 3100000p {vdd*1.00*(floor(ff_c127/1)-2*floor(ff_c127/2))} 3100030p {vdd*1.00*(floor(ff_c128/1)-2*floor(ff_c128/2))}
+ 4000000p {vdd*1.00*(floor(ff_c128/1)-2*floor(ff_c128/2))} 4000030p {vdd*1.00*(floor(ff_c255/1)-2*floor(ff_c255/2))}
+ 4900000p {vdd*1.00*(floor(ff_c255/1)-2*floor(ff_c255/2))} 4900030p {vdd*1.00*(floor(ff_c256/1)-2*floor(ff_c256/2))}
+ 5800000p {vdd*1.00*(floor(ff_c256/1)-2*floor(ff_c256/2))} 5805000p {vdd*1.05*(floor(ff_up/1)-2*floor(ff_up/2))}
+ 6700000p {vdd*1.05*(floor(ff_up/1)-2*floor(ff_up/2))} 6705000p {vdd*0.95*(floor(ff_down/1)-2*floor(ff_down/2))}
+ 7600000p {vdd*0.95*(floor(ff_down/1)-2*floor(ff_down/2))} 7605000p {vdd*1.00*(floor(ff_mid/1)-2*floor(ff_mid/2))}
+ 8600000p {vdd*1.00*(floor(ff_mid/1)-2*floor(ff_mid/2))} 8600030p {vdd*1.00*(floor(ff_low/1)-2*floor(ff_low/2))})
rj0 j0s fine0 1k
* ------------------------------------------------------------ stimulus end

* ------------------------------------------------------------------------
* DCO at m = 2 (trim 0011), dsm low
* ------------------------------------------------------------------------
rlo lo 0 1k
xdco vdd 0 en rsel1 rsel0 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 lo
+ lo lo vdd vdd osc div2 div2b tap8 vctl dco

* next stages: output buffer, counter and logic inputs
xlop osc_b osc   vdd vdd sg13_lv_pmos w=2u   l=0.13u
xlon osc_b osc   0   0   sg13_lv_nmos w=1u   l=0.13u
xlrp osc_r osc   vdd vdd sg13_lv_pmos w=2u   l=0.13u   $ counter's fb retime clock
xlrn osc_r osc   0   0   sg13_lv_nmos w=3u   l=0.13u
xlap div2_b div2  vdd vdd sg13_lv_pmos w=1u   l=0.13u   $ counter's clock buffers
xlan div2_b div2  0   0   sg13_lv_nmos w=0.5u l=0.13u
xlbp div2bb div2b vdd vdd sg13_lv_pmos w=1u   l=0.13u
xlbn div2bb div2b 0   0   sg13_lv_nmos w=0.5u l=0.13u
xltp tap_b tap8  vdd vdd sg13_lv_pmos w=1u   l=0.13u
xltn tap_b tap8  0   0   sg13_lv_nmos w=0.5u l=0.13u
xlwa div2  0 cparasitic c=3f                        $ wire to the counter
xlwb div2b 0 cparasitic c=3f

* corner scale: a unit resistor at V_R and a coarse unit capacitor
vrt rt 0 dc 0.4 ac 0
xrt rt 0 0 rppd w=2u l=24.45u
vct ct 0 dc 0 ac 1
xct ct 0 cap_cmim w=19.9u l=19.9u

.save v(vdd) v(tap8) v(vctl) v(xdco.vr) i(vrt) i(vct)

.control
set num_threads=1
option method=trap

* A 1 Gohm shunt on every node gives the dividers' dynamic nodes a DC
* path at the first time point, and leaks under 0.1% of their charge a
* cycle.
option rshunt=1e9

* ------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------
* ------------------------------------------------------------ schedule begin
* written by benches/dco_schedule.sh from its table
let n_seg = 10
let t_end = vector(n_seg)
let t_win = vector(n_seg)
let t_end[0] = 1300e-9
let t_win[0] = 200e-9
let t_end[1] = 2200e-9
let t_win[1] = 200e-9
let t_end[2] = 3100e-9
let t_win[2] = 200e-9
let t_end[3] = 4000e-9
let t_win[3] = 200e-9
let t_end[4] = 4900e-9
let t_win[4] = 200e-9
let t_end[5] = 5800e-9
let t_win[5] = 200e-9
let t_end[6] = 6700e-9
let t_win[6] = 200e-9
let t_end[7] = 7600e-9
let t_win[7] = 200e-9
let t_end[8] = 8600e-9
let t_win[8] = 340e-9
let t_end[9] = 9650e-9
let t_win[9] = 380e-9
set segments = ( on top c127 c128 c255 c256 up down mid low )
* ------------------------------------------------------------ schedule end

* segments in table order
let s_on   = 0
let s_top  = 1
let s_c127 = 2
let s_c128 = 3
let s_c255 = 4
let s_c256 = 5
let s_up   = 6
let s_down = 7
let s_mid  = 8
let s_low  = 9

* design values of a sub-bank and its reservoir
let c_fix  = 1.67e-12
let c_unit = 0.6e-12
let c_fine = 2.5e-15
let c_res  = 30e-12

* ------------------------------------------------------------------------
* Corner scale
* ------------------------------------------------------------------------
* Values go to the const plot, which every later plot can read.
let r_unit = 0
let c_scale = 0
op
let const.r_unit = -0.4/i(vrt)
ac lin 1 1e6 1e6
let const.c_scale = mag(i(vct))/(2*pi*1e6)/c_unit
setplot const
let f_res = 8/(r_unit*c_res*c_scale)

* ------------------------------------------------------------------------
* Codes
* ------------------------------------------------------------------------
* Codes are chosen from f = 8/(R_u*C_sub). The first transistor run at the
* typical corner read 736.8 MHz at coarse 2, fine 216, which is 0.5% above
* that and 10% below the law with the reservoir term f_res.
* top is 16 LSB above the 830 MHz code in the band holding 800 MHz, and
* on is 32 LSB below top
let c_830 = 8/(r_unit*c_scale*830e6)
let c_top = floor((c_830 - c_fix - 16*c_fine)/c_unit)
if c_top < 0
  let c_top = 0
end
let f_top = floor((c_830 - c_fix - c_top*c_unit)/c_fine + 0.5) - 16
if f_top < 0
  let f_top = 0
end
if f_top > 479
  let f_top = 479
end

* low is the 385 MHz code, as high in fine as its band allows
let c_385 = 8/(r_unit*c_scale*385e6)
let c_low = ceil((c_385 - c_fix - 511*c_fine)/c_unit)
if c_low > 31
  let c_low = 31
end
if c_low < c_top + 2
  let c_low = c_top + 2
end
let f_low = floor((c_385 - c_fix - c_low*c_unit)/c_fine + 0.5)
if f_low > 511
  let f_low = 511
end
if f_low < 0
  let f_low = 0
end
let c_mid = floor((c_top + c_low)/2)

let code_c = vector(n_seg)*0 + c_top
let code_f = vector(n_seg)*0 + 256
let code_f[s_on]   = f_top + 32
let code_f[s_top]  = f_top
let code_f[s_c127] = 127
let code_f[s_c128] = 128
let code_f[s_c255] = 255
let code_c[s_mid]  = c_mid
let code_c[s_low]  = c_low
let code_f[s_low]  = f_low

* N and rsel from the predicted frequency, as the loop sets them
let code_n = vector(n_seg)*0
let code_r = vector(n_seg)*0
let s = 0
while s < n_seg
  let f_pred = 8/(r_unit*c_scale*(c_fix + code_c[s]*c_unit + code_f[s]*c_fine))
  let nn = floor(f_pred/50e6 + 0.5)
  if nn < 8
    let nn = 8
  end
  if nn > 16
    let nn = 16
  end
  let code_n[s] = nn
  let code_r[s] = 3
  if nn < 14
    let code_r[s] = 2
  end
  if nn < 12
    let code_r[s] = 1
  end
  if nn < 10
    let code_r[s] = 0
  end
  let s = s + 1
end

let s = 0
foreach name $segments
  let x = code_c[s]
  alterparam cc_$name = $&x
  let x = code_f[s]
  alterparam ff_$name = $&x
  let x = code_r[s]
  alterparam rs_$name = $&x
  let s = s + 1
end
reset

* ------------------------------------------------------------------------
* Transistor run
* ------------------------------------------------------------------------
let t_stop = t_end[n_seg - 1]
tran 20p $&t_stop

* CPU seconds, in no row
* rusage gives wall-clock analysis time on this build, so the user and
* system ticks (100 a second) of ngspice, the parent of this shell, are read
* from /proc. ngspice expands $ and drops quotes and braces on a shell line,
* so the awk programs use neither $ nor quoted strings, and run under noglob.
set noglob
shell awk "BEGIN { getline line; split(line, field); print field[4] }" /proc/self/stat | xargs -I P awk "BEGIN { getline line; split(line, field); print field[4] }" /proc/P/stat | xargs -I P awk -v name=cpu_s -v format=%c "BEGIN { getline line; split(line, field); print name, sprintf(format, 61), (field[14] + field[15])/100 }" /proc/P/stat
unset noglob

* ------------------------------------------------------------------------
* Windows of 16 tap8 periods
* ------------------------------------------------------------------------
* A window is good when its 16 periods end inside the segment, its two
* halves agree within 1e-4 (a sixth of an LSB at 800 MHz) and vctl keeps
* 50 mV from either rail, since a railed FLL leaves a steady free ring.
let f_win = vector(n_seg)*0
let v_win = vector(n_seg)*0
let vr_win = vector(n_seg)*0
let vs_win = vector(n_seg)*0
let drift = vector(n_seg)*0
let good = vector(n_seg)*0
let s = 0
while s < n_seg
  let t_stop = t_end[s]
  let t_from = t_end[s] - t_win[s]
  meas tran v_sup avg v(vdd) from=$&t_from to=$&t_stop
  let vs_win[s] = v_sup
  let v_mid = v_sup/2
  let e0 = 0
  let e8 = 0
  let e16 = 0
  meas tran e0 when v(tap8)=$&v_mid rise=1 td=$&t_from
  meas tran e8 when v(tap8)=$&v_mid rise=9 td=$&t_from
  meas tran e16 when v(tap8)=$&v_mid rise=17 td=$&t_from
  if e0 > 0
    if e16 > e8
      if e16 < t_stop
        let f_win[s] = 128/(e16 - e0)
        let drift[s] = abs((e8 - e0)/(e16 - e8) - 1)
        meas tran v_avg avg v(vctl) from=$&e0 to=$&e16
        meas tran vr_avg avg v(xdco.vr) from=$&e0 to=$&e16
        let v_win[s] = v_avg
        let vr_win[s] = vr_avg
        let good[s] = 1
        if drift[s] > 1e-4
          let good[s] = 0
        end
        if v_avg < 0.05
          let good[s] = 0
        end
        if v_avg > v_sup - 0.05
          let good[s] = 0
        end
      end
    end
  end
  let s = s + 1
end

* ------------------------------------------------------------------------
* Power-on
* ------------------------------------------------------------------------
* Walk back from the first window one tap8 period at a time. The start
* ends with the last pair of periods more than 0.1% off the settled
* frequency, counted from the start of the supply ramp.
let start_us = 1000
let start_ok = good[s_on]
if vr_win[s_on] < 0.3
  let start_ok = 0
end
if start_ok
  let v_mid = vs_win[s_on]/2
  let period = 8/f_win[s_on]
  let t_start = 0
  let t = t_end[s_on] - t_win[s_on]
  while t > 60e-9
    meas tran ea when v(tap8)=$&v_mid rise=1 td=$&t
    meas tran eb when v(tap8)=$&v_mid rise=3 td=$&t
    if abs(16/(eb - ea)/f_win[s_on] - 1) > 1e-3
      let t_start = eb
      break
    end
    let t = t - period
  end
  let start_us = t_start*1e6
end

* ------------------------------------------------------------------------
* Settle pass on the 32 LSB step from on to top
* ------------------------------------------------------------------------
* The settle time ends with the last pair of tap8 periods that is off the
* final frequency by more than a tenth of the step.
let settle_ns = 1000
let hold_ratio = 0
if good[s_on] & good[s_top]
  let t_step = t_end[s_on]
  let step = abs(f_win[s_top] - f_win[s_on])
  let period = 8/f_win[s_top]
  let v_mid = vs_win[s_top]/2
  let settle = 0
  let t = t_step
  while t < t_end[s_top] - t_win[s_top]
    meas tran ea when v(tap8)=$&v_mid rise=1 td=$&t
    meas tran eb when v(tap8)=$&v_mid rise=3 td=$&t
    if abs(16/(eb - ea) - f_win[s_top]) > 0.1*step
      let settle = eb - t_step
    end
    let t = t + period
  end
  let settle_ns = settle*1e9
  let hold_min = 1
  let s = 1
  while s < n_seg
    if t_end[s] - t_end[s - 1] < hold_min
      let hold_min = t_end[s] - t_end[s - 1]
    end
    let s = s + 1
  end
  if settle > 0
    let hold_ratio = hold_min/settle
  end
end

* ------------------------------------------------------------------------
* FLL sign and fine step
* ------------------------------------------------------------------------
* Fewer fine LSB must raise the frequency, and the FLL must get there by
* raising vctl.
let fll_sign = 0
let fine_step_error = 1000
let beta = 0
if good[s_on] & good[s_top]
  if f_win[s_top] > f_win[s_on]
    if v_win[s_top] > v_win[s_on]
      let fll_sign = 1
    end
  end
  let f_centre = (f_win[s_top] + f_win[s_on])/2
  let beta = (f_win[s_top] - f_win[s_on])/(32*f_centre)
  let c_sub = c_fix + c_top*c_unit + (f_top + 16)*c_fine
  let beta_design = (c_fine/c_sub)*(1 - 8/(f_centre*r_unit*c_res*c_scale))
  let fine_step_error = 100*abs(beta/beta_design - 1)
end

* ------------------------------------------------------------------------
* Fine carries
* ------------------------------------------------------------------------
let carry_wrong = 2
let carry_127_lsb = 0
let carry_255_lsb = 0
if good[s_c127] & good[s_c128] & good[s_c255] & good[s_c256]
  let carry_wrong = 0
  if f_win[s_c128] >= f_win[s_c127]
    let carry_wrong = carry_wrong + 1
  end
  if f_win[s_c256] >= f_win[s_c255]
    let carry_wrong = carry_wrong + 1
  end
  if beta > 0
    let carry_127_lsb = (f_win[s_c127]/f_win[s_c128] - 1)/beta
    let carry_255_lsb = (f_win[s_c255]/f_win[s_c256] - 1)/beta
  end
end

* ------------------------------------------------------------------------
* Supply step, codes frozen
* ------------------------------------------------------------------------
* up and down are both read against c256 at the nominal supply, which
* precedes them with the same code.
let supply_shift = 100
let residue_ppm = 1e6
if good[s_c256] & good[s_up] & good[s_down]
  let shift_up = abs(f_win[s_up]/f_win[s_c256] - 1)
  let shift_down = abs(f_win[s_down]/f_win[s_c256] - 1)
  let supply_shift = 100*shift_up
  if shift_down > shift_up
    let supply_shift = 100*shift_down
  end
  let residue_ppm = supply_shift*1e4/5
end

* ------------------------------------------------------------------------
* Weights, superposition and bands
* ------------------------------------------------------------------------
* In x = 1/(f - f_r) each bit adds its own weight. f_r stands for the
* reservoir term 8/(R_u*C_S) of the FLL's law, and it is fitted so that
* top, c128 and c256 lie on one line, because the first transistor run sat
* 10% from the law with the design value. The fine weight then comes from
* that line, the mean coarse weight from low, and on, c127, c255 and mid
* check the sum.
let superposition_error = 100
let overlap_min = -100
let f_high_mhz = 0
let f_low_mhz = 1e5
let f_r = 0
let weights_ok = good[s_on] & good[s_top] & good[s_c127] & good[s_c128]
let weights_ok = weights_ok & good[s_c255] & good[s_c256] & good[s_mid] & good[s_low]
if weights_ok
  let f_a = -0.5*f_win[s_c256]
  let f_b = 0.9*f_win[s_c256]
  let n = 0
  while n < 40
    let f_r = (f_a + f_b)/2
    let x_win = 1/(f_win - f_r)
    let bend = (x_win[s_c128] - x_win[s_top])/(128 - f_top) - (x_win[s_c256] - x_win[s_c128])/128
    let x_win = 1/(f_win - f_a)
    let bend_a = (x_win[s_c128] - x_win[s_top])/(128 - f_top) - (x_win[s_c256] - x_win[s_c128])/128
    if bend*bend_a > 0
      let f_a = f_r
    else
      let f_b = f_r
    end
    let n = n + 1
  end
  let x_win = 1/(f_win - f_r)
  let w_fine = (x_win[s_c256] - x_win[s_top])/(256 - f_top)
  let x_band = x_win[s_top] - f_top*w_fine
  let w_coarse = (x_win[s_low] - f_low*w_fine - x_band)/(c_low - c_top)
  let superposition_error = 0
  foreach k 0 2 4 8
    let x_pred = x_band + (code_c[$k] - c_top)*w_coarse + code_f[$k]*w_fine
    let error = 100*abs((f_r + 1/x_pred)/f_win[$k] - 1)
    if error > superposition_error
      let superposition_error = error
    end
  end

  * adjacent bands from top to low
  let overlap_min = 100
  let c = c_top
  while c < c_low
    let x_1 = x_band + (c - c_top)*w_coarse
    let x_2 = x_1 + w_coarse
    let width_1 = 1/x_1 - 1/(x_1 + 511*w_fine)
    let width_2 = 1/x_2 - 1/(x_2 + 511*w_fine)
    let narrow = width_2
    if width_1 < narrow
      let narrow = width_1
    end
    let overlap = 100*(1/x_2 - 1/(x_1 + 511*w_fine))/narrow
    if overlap < overlap_min
      let overlap_min = overlap
    end
    let c = c + 1
  end

  * The range ends at the settled windows farthest out, because the ring
  * need not reach the outer ends of the end bands.
  if overlap_min > 0
    let f_high_mhz = f_win[s_top]/1e6
    let f_low_mhz = f_win[s_low]/1e6
  end
end

* ------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------
let s = 0
foreach name $segments
  let cc = code_c[s]
  let ff = code_f[s]
  let nn = code_n[s]
  let rr = code_r[s]
  let f_mhz = f_win[s]/1e6
  let v = v_win[s]
  let d = drift[s]
  let g = good[s]
  echo "window $name: coarse $&cc fine $&ff N $&nn rsel $&rr, $&f_mhz MHz, vctl $&v V, drift $&d, good $&g"
  let s = s + 1
end
let v_r = vr_win[s_on]
echo "start_us = $&start_us"
echo "v_r_v = $&v_r"
echo "settle_ns = $&settle_ns"
echo "hold_over_settle = $&hold_ratio"
echo "fll_sign = $&fll_sign"
echo "fine_step_error_pct = $&fine_step_error"
echo "carry_wrong = $&carry_wrong"
echo "carry_127_lsb = $&carry_127_lsb"
echo "carry_255_lsb = $&carry_255_lsb"
echo "supply_shift_pct = $&supply_shift"
echo "fll_residue_ppm_per_pct = $&residue_ppm"
let f_r_mhz = f_r/1e6
echo "reservoir_term_mhz = $&f_r_mhz"
echo "superposition_error_pct = $&superposition_error"
echo "overlap_min_pct = $&overlap_min"
echo "f_high_mhz = $&f_high_mhz"
echo "f_low_mhz = $&f_low_mhz"
.endc
.end
