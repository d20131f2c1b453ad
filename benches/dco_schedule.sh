#!/bin/sh
# ------------------------------------------------------------------------
# dco_schedule.sh  Code and supply schedule of the dco bench
# ------------------------------------------------------------------------
# usage: sh benches/dco_schedule.sh [benches/dco.sp]
set -eu
deck=${1:-benches/dco.sp}

# segment  hold/ns  window/ns  supply
# The bench reads the segments in this order. A window is the stretch
# before the segment's end in which 16 whole tap8 periods are taken, so it
# must hold 16 periods at the segment's lowest frequency on any corner.
# With the 3/4 mirror a code step is estimated to settle to a tenth in
# about 170 ns at the typical corner, so holds of 900 ns meet the settle row
# there with little margin, and the slow corner needs longer ones.
table='
on     1300  200  1.00
top     900  200  1.00
c127    900  200  1.00
c128    900  200  1.00
c255    900  200  1.00
c256    900  200  1.00
up      900  200  1.05
down    900  200  0.95
mid    1000  340  1.00
low    1050  380  1.00
'

ramp=50     # supply ramp, ns
en_at=60    # enable, ns

awk -v table="$table" -v ramp=$ramp -v en_at=$en_at '
function bit(p, s, b) {
    return sprintf("(floor(%s_%s/%d)-2*floor(%s_%s/%d))", p, s, 2^b, p, s, 2^(b+1))
}

# code input: bit b of parameter p in each segment, scaled by the supply
function code(name, node, p, b,    line, s, t, edge) {
    line = sprintf("v%s %ss 0 pwl(0 0 %dn {vdd*%s}", name, name, ramp, bit(p, seg[1], b))
    for (s = 2; s <= n; s++) {
        t = end[s-1]*1000
        edge = (sf[s] != sf[s-1]) ? 5000 : 30
        line = line sprintf("\n+ %dp {vdd*%s*%s} %dp {vdd*%s*%s}",
                            t, sf[s-1], bit(p, seg[s-1], b), t + edge, sf[s], bit(p, seg[s], b))
    }
    print line ")"
    printf("r%s %ss %s 1k\n", name, name, node)
}

# supply-following level from time t0 on
function level(head,    line, s) {
    line = head
    for (s = 2; s <= n; s++)
        if (sf[s] != sf[s-1])
            line = line sprintf("\n+ %dp {vdd*%s} %dp {vdd*%s}",
                                end[s-1]*1000, sf[s-1], end[s-1]*1000 + 5000, sf[s])
    print line ")"
}

function stimulus(    s, b) {
    print "* written by benches/dco_schedule.sh from its table"
    for (s = 1; s <= n; s++)
        printf(".param cc_%s=0 ff_%s=0 rs_%s=3\n", seg[s], seg[s], seg[s])
    print ""
    print "* supply and enable"
    level(sprintf("vdd vdd 0 pwl(0 0 %dn {vdd}", ramp))
    level(sprintf("ven ens 0 pwl(0 0 %dp 0 %dp {vdd}", en_at*1000, en_at*1000 + 30))
    print "ren ens en 1k"
    print ""
    print "* range select"
    for (b = 1; b >= 0; b--) code("r" b, "rsel" b, "rs", b)
    print ""
    print "* coarse and fine codes"
    for (b = 4; b >= 0; b--) code("k" b, "coarse" b, "cc", b)
    for (b = 8; b >= 0; b--) code("j" b, "fine" b, "ff", b)
}

function schedule(    s) {
    print "* written by benches/dco_schedule.sh from its table"
    printf("let n_seg = %d\n", n)
    print "let t_end = vector(n_seg)"
    print "let t_win = vector(n_seg)"
    for (s = 1; s <= n; s++)
        printf("let t_end[%d] = %de-9\nlet t_win[%d] = %de-9\n", s - 1, end[s], s - 1, win[s])
    printf("set segments = (")
    for (s = 1; s <= n; s++)
        printf(" %s", seg[s])
    print " )"
}

BEGIN {
    rows = split(table, line, "\n")
    n = 0
    for (i = 1; i <= rows; i++) {
        if (split(line[i], f, " ") < 4)
            continue
        n++
        seg[n] = f[1]; win[n] = f[3]; sf[n] = f[4]
        end[n] = (n == 1 ? 0 : end[n-1]) + f[2]
    }
}

/^\* -+ stimulus begin/ { print; skip = 1; stimulus(); next }
/^\* -+ stimulus end/   { skip = 0 }
/^\* -+ schedule begin/ { print; skip = 1; schedule(); next }
/^\* -+ schedule end/   { skip = 0 }
!skip { print }
' "$deck" > "$deck.new"
mv "$deck.new" "$deck"
