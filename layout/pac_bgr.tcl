#------------------------------------------------------------------------------
# pac_bgr.tcl   bandgap, converters and ready detector layout
#------------------------------------------------------------------------------
# Every device is a kit generator cell, in rows stacked upwards. Each terminal
# rises on a metal3 column (metal4 for MIM plates) to a metal2 track of its net
# in the channel above its row. A net in more than one channel joins them on a
# metal3 spine left of the rows.

set out build/gds/pac_bgr.gds
file mkdir [file dirname $out]

#==============================================================================
# devices in placement order
#==============================================================================
# MOS:       kind name w l - drain gate source body
# resistor:  kind name w l strips a b (l is the whole length, in equal strips)
# PNP:       kind name - - - emitter base collector
# MIM:       kind name w l - top bottom
# "row" starts the next row. Consecutive MOS rows of one size, gate and body
# share diffusions in one cell where l is 2 um or more. The mirror units that
# make VREF and V' are four devices each, interdigitated between two dummies.
set devices {
    pnp  core_q1     -     -      -     a           gnd         gnd
    pnp  core_q2     -     -      -     core_c      gnd         gnd
    pnp  core_q3     -     -      -     core_c      gnd         gnd
    pnp  core_q4     -     -      -     core_c      gnd         gnd
    pnp  core_q5     -     -      -     core_c      gnd         gnd
    pnp  core_q6     -     -      -     core_c      gnd         gnd
    pnp  core_q7     -     -      -     core_c      gnd         gnd
    pnp  core_q8     -     -      -     core_c      gnd         gnd
    pnp  core_q9     -     -      -     core_c      gnd         gnd
    hpo  core_r1     0.35  464    4     b           core_c
    hpo  core_r3     0.35  1929   20    vref_core   gnd
    hpo  core_r5a    0.35  10127  100   vref_core   a
    hpo  core_r5b    0.35  9206   100   vref_core   b
    hpo  core_rza    0.35  330    4     amp         core_rzm
    hpo  core_rzb    0.35  330    4     core_rzm    cz
    hpo  r4          0.35  2512   20    vt_core     gnd
    nd   rt          0.5   2701   20    nt          gnd
    hpo  rh1         0.35  301    4     nh          nh1
    hpo  rh2         0.35  301    4     nh1         gnd
    hpo  br_rz       0.35  275    4     vref        br_oz
    hpo  rk          0.35  4300   40    vin         rk
    hpo  ru          0.35  2580   24    pu          ru
    pnp  qu          -     -      -     qu          gnd         gnd
    mim  core_cc     30    30     -     cz          gnd
    mim  vt_cc       20    20     -     vt_drv      gnd
    mim  vh_cc       20    20     -     vh_drv      gnd
    mim  br_cc       16    16     -     br_oz       br_n2
    mim  bt_cc       10    10     -     bt_drv      gnd
    row
    p    dummy1      1     10     -     vin         vin         vin         vin
    p    mv1         1     10     -     vtm         vg          vin         vin
    p    mv9         1     10     -     vt_core     vg          vtm         vin
    p    mv10        1     10     -     vt_core     vg          vtm         vin
    p    mv2         1     10     -     vtm         vg          vin         vin
    p    core_mr1    1     10     -     core_vrm    vg          vin         vin
    p    core_mr11   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr12   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr2    1     10     -     core_vrm    vg          vin         vin
    p    core_ma1    1     10     -     core_am     vg          vin         vin
    p    core_ma5    1     10     -     a           vg          core_am     vin
    p    core_ma6    1     10     -     a           vg          core_am     vin
    p    core_ma2    1     10     -     core_am     vg          vin         vin
    p    core_md1    1     10     -     core_dm     vg          vin         vin
    p    core_md5    1     10     -     vg          vg          core_dm     vin
    p    core_md6    1     10     -     vg          vg          core_dm     vin
    p    core_md2    1     10     -     core_dm     vg          vin         vin
    p    core_mb1    1     10     -     core_bm     vg          vin         vin
    p    core_mb5    1     10     -     b           vg          core_bm     vin
    p    core_mb6    1     10     -     b           vg          core_bm     vin
    p    core_mb2    1     10     -     core_bm     vg          vin         vin
    p    core_mr3    1     10     -     core_vrm    vg          vin         vin
    p    core_mr13   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr14   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr4    1     10     -     core_vrm    vg          vin         vin
    p    mv3         1     10     -     vtm         vg          vin         vin
    p    mv11        1     10     -     vt_core     vg          vtm         vin
    p    mv12        1     10     -     vt_core     vg          vtm         vin
    p    mv4         1     10     -     vtm         vg          vin         vin
    p    core_mr5    1     10     -     core_vrm    vg          vin         vin
    p    core_mr15   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr16   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr6    1     10     -     core_vrm    vg          vin         vin
    p    mv5         1     10     -     vtm         vg          vin         vin
    p    mv13        1     10     -     vt_core     vg          vtm         vin
    p    mv14        1     10     -     vt_core     vg          vtm         vin
    p    mv6         1     10     -     vtm         vg          vin         vin
    p    core_mr7    1     10     -     core_vrm    vg          vin         vin
    p    core_mr17   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr18   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr8    1     10     -     core_vrm    vg          vin         vin
    p    core_mb3    1     10     -     core_bm     vg          vin         vin
    p    core_mb7    1     10     -     b           vg          core_bm     vin
    p    core_mb8    1     10     -     b           vg          core_bm     vin
    p    core_mb4    1     10     -     core_bm     vg          vin         vin
    p    core_md3    1     10     -     core_dm     vg          vin         vin
    p    core_md7    1     10     -     vg          vg          core_dm     vin
    p    core_md8    1     10     -     vg          vg          core_dm     vin
    p    core_md4    1     10     -     core_dm     vg          vin         vin
    p    core_ma3    1     10     -     core_am     vg          vin         vin
    p    core_ma7    1     10     -     a           vg          core_am     vin
    p    core_ma8    1     10     -     a           vg          core_am     vin
    p    core_ma4    1     10     -     core_am     vg          vin         vin
    p    core_mr9    1     10     -     core_vrm    vg          vin         vin
    p    core_mr19   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr20   1     10     -     vref_core   vg          core_vrm    vin
    p    core_mr10   1     10     -     core_vrm    vg          vin         vin
    p    mv7         1     10     -     vtm         vg          vin         vin
    p    mv15        1     10     -     vt_core     vg          vtm         vin
    p    mv16        1     10     -     vt_core     vg          vtm         vin
    p    mv8         1     10     -     vtm         vg          vin         vin
    p    dummy2      1     10     -     vin         vin         vin         vin
    row
    p    ien_mp      1     0.5    -     enn         en          vin         vin
    n    ien_mn      0.5   0.5    -     enn         en          gnd         gnd
    p    iep_mp      1     0.5    -     enp         enn         vin         vin
    n    iep_mn      0.5   0.5    -     enp         enn         gnd         gnd
    p    core_mt1    1     10     -     core_tail   vg          vin         vin
    p    core_mt2    1     10     -     core_tail   vg          vin         vin
    p    core_mt3    1     10     -     core_tail   vg          vin         vin
    p    core_mt4    1     10     -     core_tail   vg          vin         vin
    p    core_mpa    12    6      -     core_ld     a           core_tail   core_tail
    p    core_mpb    12    6      -     amp         b           core_tail   core_tail
    n    core_mla    2     10     -     core_ld     core_ld     gnd         gnd
    n    core_mlb    2     10     -     amp         core_ld     gnd         gnd
    n    core_mn     2     10     -     vg          amp         gnd         gnd
    p    core_msw    1     0.5    -     vg          enp         vin         vin
    n    core_mso    1     0.5    -     amp         enn         gnd         gnd
    p    vt_mt1      1     10     -     vt_tail     vg          vin         vin
    p    vt_mt2      1     10     -     vt_tail     vg          vin         vin
    p    vt_mpa      4     2      -     vt_ld       vt_core     vt_tail     vin
    p    vt_mpb      4     2      -     vt_drv      nt          vt_tail     vin
    n    vt_mla      1     10     -     vt_ld       vt_ld       gnd         gnd
    n    vt_mlb      1     10     -     vt_drv      vt_ld       gnd         gnd
    n    vt_mf       10    1      -     iref1       vt_drv      nt          gnd
    n    vt_mso      1     0.5    -     vt_drv      enn         gnd         gnd
    p    vh_mt1      1     10     -     vh_tail     vg          vin         vin
    p    vh_mt2      1     10     -     vh_tail     vg          vin         vin
    p    vh_mpa      4     2      -     vh_ld       vref_core   vh_tail     vin
    p    vh_mpb      4     2      -     vh_drv      nh          vh_tail     vin
    n    vh_mla      1     10     -     vh_ld       vh_ld       gnd         gnd
    n    vh_mlb      1     10     -     vh_drv      vh_ld       gnd         gnd
    n    vh_mf       10    1      -     ibh         vh_drv      nh          gnd
    n    vh_mso      1     0.5    -     vh_drv      enn         gnd         gnd
    p    mb1         1     10     -     nbd         vg          vin         vin
    p    mb2         1     10     -     nbd         vg          vin         vin
    n    mbd         2     10     -     nbd         nbd         gnd         gnd
    n    mo1         2     10     -     ib          nbd         gnd         gnd
    n    mo2         2     10     -     ib          nbd         gnd         gnd
    n    mo3         2     10     -     ib          nbd         gnd         gnd
    n    mo4         2     10     -     ib          nbd         gnd         gnd
    p    br_mt1      1     10     -     br_tail     vg          vin         vin
    p    br_mt2      1     10     -     br_tail     vg          vin         vin
    p    br_mpa      8     4      -     br_ld       vref        br_tail     vin
    p    br_mpb      8     4      -     br_n2       vref_core   br_tail     vin
    n    br_mla      4     8      -     br_ld       br_ld       gnd         gnd
    n    br_mlb      4     8      -     br_n2       br_ld       gnd         gnd
    p    br_mo1      1     10     -     vref        vg          vin         vin
    p    br_mo2      1     10     -     vref        vg          vin         vin
    p    br_mo3      1     10     -     vref        vg          vin         vin
    p    br_mo4      1     10     -     vref        vg          vin         vin
    n    br_mn       4     2      -     vref        br_n2       gnd         gnd
    n    br_msh      1     0.5    -     br_n2       enn         gnd         gnd
    n    br_msp      1     0.5    -     vref        enn         gnd         gnd
    p    bt_mt1      1     10     -     bt_tail     vg          vin         vin
    p    bt_mt2      1     10     -     bt_tail     vg          vin         vin
    p    bt_mb1      1     10     -     bt_nb       vg          vin         vin
    p    bt_mb2      1     10     -     bt_nb       vg          vin         vin
    p    bt_mpa      8     4      -     bt_ld       vt_core     bt_tail     vin
    p    bt_mpb      8     4      -     bt_drv      vt          bt_tail     vin
    n    bt_mla      4     8      -     bt_ld       bt_ld       gnd         gnd
    n    bt_mlb      4     8      -     bt_drv      bt_ld       gnd         gnd
    n    bt_mf       10    1      -     vin         bt_drv      vt          gnd
    row
    n    bt_ms1      2     10     -     vt          bt_nb       gnd         gnd
    n    bt_ms2      2     10     -     vt          bt_nb       gnd         gnd
    n    bt_ms3      2     10     -     vt          bt_nb       gnd         gnd
    n    bt_ms4      2     10     -     vt          bt_nb       gnd         gnd
    n    bt_mbd      2     10     -     bt_nb       bt_nb       gnd         gnd
    n    bt_mso      1     0.5    -     bt_drv      enn         gnd         gnd
    n    mra         1     0.5    -     rk          enp         rs          gnd
    n    mrb         1     0.5    -     rs          rdyb        rn          gnd
    n    mr1         1     4      -     rn          rn          gnd         gnd
    n    mr2         1     4      -     rn          rn          gnd         gnd
    n    mr3         1     4      -     rn          rn          gnd         gnd
    n    mr4         1     4      -     rn          rn          gnd         gnd
    n    mr5         1     4      -     rn          rn          gnd         gnd
    n    mr6         1     4      -     rn          rn          gnd         gnd
    n    mrz         0.5   0.5    -     rn          rdy         gnd         gnd
    n    mre         0.5   0.5    -     rn          enn         gnd         gnd
    p    mpe         1     0.5    -     kp          enp         vin         vin
    n    mp1         1     4      -     kp          rn          gnd         gnd
    n    mp2         1     4      -     kp          rn          gnd         gnd
    n    mp3         1     4      -     kp          rn          gnd         gnd
    p    mpd1        1     4      -     kp          kp          vin         vin
    p    mpd2        1     4      -     kp          kp          vin         vin
    p    mpd3        1     4      -     kp          kp          vin         vin
    p    mpd4        1     4      -     kp          kp          vin         vin
    p    mpd5        1     4      -     kp          kp          vin         vin
    n    mg1         1     4      -     kg          rn          gnd         gnd
    n    mg2         1     4      -     kg          rn          gnd         gnd
    n    mg3         1     4      -     kg          rn          gnd         gnd
    n    mg4         1     4      -     kg          rn          gnd         gnd
    n    mg5         1     4      -     kg          rn          gnd         gnd
    n    mg6         1     4      -     kg          rn          gnd         gnd
    n    mg7         1     4      -     kg          rn          gnd         gnd
    n    mg8         1     4      -     kg          rn          gnd         gnd
    n    mgr         1     0.5    -     vg          rdyb        kgs         gnd
    n    mgs         1     0.5    -     kgs         okb         kg          gnd
    n    mgk         0.42  0.5    -     kg          rdy         gnd         gnd
    n    mgq         0.42  0.5    -     kgs         rdy         gnd         gnd
    p    mks         2     0.5    -     ks1         aok         vin         vin
    p    mkr         2     0.5    -     ks2         rdy         ks1         vin
    n    mkz         0.5   0.5    -     ks2         aok         gnd         gnd
    p    mko         6     1      -     cz          kp          ks2         vin
    p    mc1         1     10     -     dc          vg          vin         vin
    p    mc2         1     10     -     dc          vg          vin         vin
    p    mc3         1     10     -     dc          vg          vin         vin
    p    mcs         1     0.5    -     det         rdy         dc          vin
    n    mct         1     4      -     det         rn          gnd         gnd
    p    mcr         1     0.5    -     det         rdyb        vin         vin
    n    mce         0.5   0.5    -     det         enn         gnd         gnd
    p    iok_mp      1     0.5    -     okb         det         vin         vin
    n    iok_mn      0.5   0.5    -     okb         det         gnd         gnd
    p    iob_mp      1     0.5    -     ok          okb         vin         vin
    n    iob_mn      0.5   0.5    -     ok          okb         gnd         gnd
    n    mac         2     10     -     ga          amp         gnd         gnd
    p    mat         1     4      -     ga          kp          vin         vin
    p    mae         0.5   0.5    -     ga          enp         vin         vin
    p    iak_mp      1     0.5    -     aok         ga          vin         vin
    n    iak_mn      0.5   0.5    -     aok         ga          gnd         gnd
    p    iab_mp      1     0.5    -     aokb        aok         vin         vin
    n    iab_mn      0.5   0.5    -     aokb        aok         gnd         gnd
    p    mu1         2     8      -     pu          pu          vin         vin
    n    mu2         1     0.5    -     ru          enp         ru2         gnd
    n    mu3         1     0.5    -     ru2         rdyb        qu          gnd
    p    mu4         2     8      -     ud          pu          vin         vin
    n    mu5         1     4      -     ud          rn          gnd         gnd
    n    mu6         1     4      -     ud          rn          gnd         gnd
    n    mu7         1     4      -     ud          rn          gnd         gnd
    p    mu8         1     0.5    -     ud          rdyb        vin         vin
    n    mu9         0.5   0.5    -     ud          enn         gnd         gnd
    p    ivk_mp      1     0.5    -     vokb        ud          vin         vin
    n    ivk_mn      0.5   0.5    -     vokb        ud          gnd         gnd
    p    mtc         1     10     -     tc          vg          vin         vin
    p    mto         1     0.5    -     to          okb         tc          vin
    p    mta         1     0.5    -     tv          aokb        to          vin
    p    mtv         1     0.5    -     tm          vokb        tv          vin
    p    mtr         1     0.5    -     tm          rdyb        tc          vin
    n    mte         0.5   0.5    -     tm          enn         gnd         gnd
    n    mt1         0.5   0.5    -     tm          okb         td          gnd
    n    mt2         0.5   0.5    -     tm          aokb        td          gnd
    n    mt4         0.5   0.5    -     tm          vokb        td          gnd
    n    mt3         0.5   0.5    -     td          rdyb        gnd         gnd
    p    irb_mp1     1     0.5    -     irb_p1      tm          vin         vin
    p    irb_mp2     1     0.5    -     rdyb        tm          irb_p1      vin
    p    irb_mp3     1     0.5    -     gnd         rdyb        irb_p1      vin
    n    irb_mn1     0.5   0.5    -     irb_n1      tm          gnd         gnd
    n    irb_mn2     0.5   0.5    -     rdyb        tm          irb_n1      gnd
    n    irb_mn3     0.5   0.5    -     vin         rdyb        irb_n1      gnd
    p    ird_mp      1     0.5    -     rdy         rdyb        vin         vin
    n    ird_mn      0.5   0.5    -     rdy         rdyb        gnd         gnd
    mim  ct          10    10     -     tm          gnd
}

# ratioed core resistors, drawn in two halves in a mirrored order
set interleaved {core_r5a core_r5b core_r3 core_r1 r4}

set ports {vin gnd en vref vt iref1 ib ibh rdy}

# Nets that swing rail to rail during start-up or at RDY's edge. Each channel
# and the spines take them on their upper tracks, above GND and one empty
# track, which part them from the analog nets. Beside the mirror gate, okb put 17 fF on vg, and at RDY's edge
# the core rang by 7% for 8 us (startup testbench, tt, extracted).
set switching {
    en enn enp rdy rdyb ok okb aok aokb vokb det dc ga kg kgs kp ks1 ks2
    rs rk rn pu ru ru2 qu ud tc to tv tm td irb_p1 irb_n1
}

# High-impedance nets of the core. Each channel and the spines take them on
# the tracks next to VIN, with GND (or an empty track) between them and every
# other net. Beside the tracks of the converters' drive nodes and R_T's node,
# which slew for about 10 us at start-up, their couplings of 3 fF to 20 fF
# moved VREF by 2% 20 us after VIN's ramp (startup testbench, tt, extracted).
set sensitive {vref_core vt_core a b amp vg cz}

drc off
load pac_bgr
set stubs {}
set cursor 0.0
set row 0
set top_y(0) 0.0
set bottom_y(0) 0.0
set drawing(0) {}

#==============================================================================
# drawing helpers, in um
#==============================================================================
proc um {value} { return [format %.3fum [expr {round($value*200)/200.0}]] }

# a row is drawn once the rows below it have their channels
proc rect {layer x1 y1 x2 y2} {
    lappend ::drawing($::row) [list paint $layer $x1 $y1 $x2 $y2]
}

proc place {def x y} {
    lappend ::drawing($::row) [list cell $def $x $y]
}

proc draw {command dy} {
    lassign $command type what x y x2 y2
    if {$type eq "paint"} {
        box [um $x] [um [expr {$y+$dy}]] [um $x2] [um [expr {$y2+$dy}]]
        paint $what
    } else {
        box 0 0 0 0
        getcell $what child 0 0 parent [um $x] [um [expr {$y+$dy}]]
    }
}

proc half_width {def} {
    return [expr {[lindex [cellname property $def FIXED_BBOX] 2]/200.0}]
}

proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x-0.185}] [expr {$y-0.185}] [expr {$x+0.185}] [expr {$y+0.185}]
    rect metal3 [expr {$x-0.24}]  [expr {$y-0.24}]  [expr {$x+0.24}]  [expr {$y+0.24}]
    rect via2   [expr {$x-0.14}]  [expr {$y-0.14}]  [expr {$x+0.14}]  [expr {$y+0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x-0.26}] [expr {$y-0.26}] [expr {$x+0.26}] [expr {$y+0.26}]
    rect metal4 [expr {$x-0.24}] [expr {$y-0.24}] [expr {$x+0.24}] [expr {$y+0.24}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# metal1 contact up to a metal3 column of the net
proc rise {x y net} {
    via1 $x $y
    via2 $x $y
    stub $x $y $net 3
}

proc stub {x y net layer} {
    lappend ::stubs [list $x $y $net $layer $::row]
}

proc grow {top bottom} {
    if {$top > $::top_y($::row)} { set ::top_y($::row) $top }
    if {$bottom < $::bottom_y($::row)} { set ::bottom_y($::row) $bottom }
}

#==============================================================================
# MOS
#==============================================================================
# diffusions from left to right, one gate net, "-" for a dummy tied to its
# outer diffusion
proc mos {type w l diffusions gates body} {
    set nf [llength $gates]
    set def [magic::gencell_makecell sky130::sky130_fd_pr__${type}fet_g5v0d10v5 \
        w $w l $l nf $nf guard 1 viagt 100]
    set half [half_width $def]
    set x [expr {$::cursor + $half + 2.4}]
    place $def $x 0

    # generator offsets of the gate pad and the ring's top edge
    set pitch [expr {$l + 0.29}]
    set yg [expr {$w/2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    set yb [expr {$w/2.0 + ($type eq "n" ? 0.965 : 1.01)}]
    set reach [expr {$l/2.0 - 0.02}]

    if {$nf == 1 && $l < 2} {
        # short gate, so the source and drain columns step out of the cell
        set strip [expr {$l/2.0 + 0.145}]
        set xs [expr {$x - $half - 0.6}]
        set xd [expr {$x + $half + 0.6}]
        via1 [expr {$x-$strip}] 0
        rect metal2 [expr {$xs-0.16}] -0.16 [expr {$x-$strip}] 0.16
        via2 $xs 0
        stub $xs 0 [lindex $diffusions 0] 3
        via1 [expr {$x+$strip}] 0
        rect metal2 [expr {$x+$strip}] -0.16 [expr {$xd+0.16}] 0.16
        via2 $xd 0
        stub $xd 0 [lindex $diffusions 1] 3
        rise $x $yg [lindex $gates 0]
        set xb [expr {$x - $half - 1.5}]
    } else {
        for {set k 0} {$k <= $nf} {incr k} {
            rise [expr {$x + ($k - $nf/2.0)*$pitch}] 0 [lindex $diffusions $k]
        }

        # gate bar over the pads, dummies tied out
        set fingers {}
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$x + ($k - $nf/2.0 + 0.5)*$pitch}]
            if {[lindex $gates $k] ne "-"} {
                lappend fingers $xg
                set net [lindex $gates $k]
                continue
            }
            set xo [expr {$x + (($k == 0 ? 0 : $nf) - $nf/2.0)*$pitch}]
            set xi [expr {$k == 0 ? $xg - $reach + 0.2 : $xg + $reach - 0.2}]
            rect metal1 [expr {$xo-0.115}] 0 [expr {$xo+0.115}] [expr {$yg+0.115}]
            rect metal1 [expr {min($xo,$xi)-0.115}] [expr {$yg-0.115}] \
                [expr {max($xo,$xi)+0.115}] [expr {$yg+0.115}]
        }
        set xa [lindex $fingers 0]
        rect metal1 [expr {$xa-$reach}] [expr {$yg-0.115}] \
            [expr {[lindex $fingers end]+$reach}] [expr {$yg+0.115}]
        rise $xa $yg $net
        set xb [expr {$x - $half - 1.0}]
    }

    # body from the ring's top edge
    rect metal1 [expr {$xb-0.13}] [expr {$yb-0.115}] [expr {$x-$half+0.3}] [expr {$yb+0.115}]
    rise $xb $yb $body

    grow [expr {$w/2.0 + 2.0}] [expr {-$w/2.0 - 2.0}]
    set ::cursor [expr {$x + $half + 1.6}]
}

#==============================================================================
# resistors
#==============================================================================
# strips hang below the row and are joined end to end in metal1, so an even
# count puts both ends at the top
proc resistor {kind w unit count a b} {
    if {$kind eq "hpo"} {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
            l $unit nx $count guard 1]
        set pitch 0.83
        set pad_y [expr {$unit/2.0 + 1.0}]
        set pad_x 0.125
        set pad_h 0.3
    } else {
        set def [magic::gencell_makecell sky130::sky130_fd_pr__res_generic_nd \
            w $w l $unit nx $count guard 1]
        set pitch [expr {$w + 0.3}]
        set pad_y [expr {$unit/2.0 + 0.27}]
        set pad_x [expr {$w/2.0}]
        set pad_h 0.2
    }
    set half [half_width $def]
    set x [expr {$::cursor + $half + 2.4}]
    place $def $x [expr {-$pad_y}]

    set bottom [expr {-2*$pad_y}]
    for {set k 0} {$k < $count - 1} {incr k} {
        set x1 [expr {$x + ($k - ($count-1)/2.0)*$pitch - $pad_x}]
        set x2 [expr {$x1 + $pitch + 2*$pad_x}]
        set y [expr {$k % 2 == 0 ? $bottom : 0}]
        rect metal1 $x1 [expr {$y-$pad_h}] $x2 [expr {$y+$pad_h}]
    }
    rise [expr {$x - ($count-1)/2.0*$pitch}] 0 $a
    rise [expr {$x + ($count-1)/2.0*$pitch}] 0 $b

    grow 2.0 [expr {$bottom - 2.5}]
    set ::cursor [expr {$x + $half + 1.6}]
}

# whole length in equal strips on the 5 nm grid
proc unit_length {name l count} {
    set unit [expr {double($l)/$count}]
    if {abs($unit*200 - round($unit*200)) > 1e-6} {
        error "$name: $l um does not split into $count strips on the grid"
    }
    return $unit
}

#==============================================================================
# PNP and MIM
#==============================================================================
# units on the kit's 6.44 um step with the first in the centre
# The rings have no contact key, so metal1 is painted on them for GND.
proc pnp_array {emitters} {
    set cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40
    set step 6.44
    set size [expr {[llength $emitters] == 9 ? 3 : 1}]
    set order [expr {$size == 3 ? {4 0 1 2 3 5 6 7 8} : {0}}]
    set x0 [expr {$::cursor + 2.4}]
    set y0 [expr {2.0 - $size*$step - 0.26}]
    foreach position $order emitter $emitters {
        set column [expr {$position % $size}]
        set row [expr {$position / $size}]
        set x [expr {$x0 + $column*$step}]
        set y [expr {$y0 + $row*$step}]
        place $cell $x $y

        # base and collector rings to GND
        rect viali  [expr {$x+0.29}]  [expr {$y+1.0}]  [expr {$x+0.46}]  [expr {$y+5.7}]
        rect metal1 [expr {$x+0.25}]  [expr {$y+0.94}] [expr {$x+0.5}]   [expr {$y+5.76}]
        rect viali  [expr {$x+1.04}]  [expr {$y+1.5}]  [expr {$x+1.21}]  [expr {$y+5.2}]
        rect metal1 [expr {$x+0.995}] [expr {$y+1.44}] [expr {$x+1.255}] [expr {$y+5.26}]
        rect metal1 [expr {$x+0.25}]  [expr {$y+1.44}] [expr {$x+1.255}] [expr {$y+1.74}]

        # each row of emitters rises on a column of its own
        rise [expr {$x + 3.35 + ($row - 1)*1.0}] [expr {$y + 3.35}] $emitter
    }
    set top [expr {$y0 + ($size-1)*$step}]
    rise [expr {$x0 + 0.375}] [expr {$top + 5.4}] gnd
    grow [expr {$y0 + $size*$step + 0.26}] $y0
    set ::cursor [expr {$x0 + $size*$step + 0.26 + 1.6}]
}

# top plate first; both plates rise on metal4
proc mim {w l top bottom} {
    set def [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    set x [expr {$::cursor + $w/2.0 + 0.93 + 2.4}]
    set y [expr {4.0 - $l/2.0}]
    place $def $x $y
    stub [expr {$x - 0.73}] [expr {$y + $l/2.0 - 0.6}] $top 4
    stub [expr {$x + $w/2.0 + 0.67}] [expr {$y + $l/2.0 - 0.2}] $bottom 4
    grow [expr {$y + $l/2.0 + 0.5}] [expr {$y - $l/2.0 - 0.5}]
    set ::cursor [expr {$x + $w/2.0 + 0.93 + 1.6}]
}

#==============================================================================
# rows
#==============================================================================
set order {}
foreach line [split [string trim $devices] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {$fields eq "row"} {
        lappend order row
        continue
    }
    set rows([lindex $fields 1]) $fields
    lappend order [lindex $fields 1]
}

# group of MOS fingers that share diffusions, drawn when it closes
set group {}
proc flush {} {
    if {$::group eq ""} { return }
    lassign $::group type w l diffusions gates body
    mos $type $w $l $diffusions $gates $body
    set ::group {}
}

proc add_mos {type w l d g s b} {
    set dummy [expr {$d eq $g && $g eq $s}]
    if {$::group ne ""} {
        lassign $::group gtype gw gl diffusions gates gbody
        set open [expr {[lindex $gates end] ne "-" || [llength $gates] == 1}]
        set gate [lsearch -inline -not $gates -]
        set last [lindex $diffusions end]
        if {$type eq $gtype && $w == $gw && $l == $gl && $b eq $gbody && $l >= 2 \
                && $open && ($dummy || $gate eq "" || $gate eq $g) \
                && ($last eq $s || $last eq $d)} {
            lappend diffusions [expr {$last eq $s ? $d : $s}]
            lappend gates [expr {$dummy ? "-" : $g}]
            set ::group [list $type $w $l $diffusions $gates $b]
            return
        }
    }
    flush
    set ::group [list $type $w $l [list $s $d] [list [expr {$dummy ? "-" : $g}]] $b]
}

set emitters {}
foreach name $order {
    set kind [expr {$name eq "row" ? "row" : [lindex $rows($name) 0]}]
    if {$kind ne "pnp" && $emitters ne ""} {
        pnp_array $emitters
        set emitters {}
    }
    if {$kind eq "row"} {
        flush
        incr row
        set cursor 0.0
        set top_y($row) 0.0
        set bottom_y($row) 0.0
        set drawing($row) {}
        continue
    }
    lassign $rows($name) kind - w l strips n1 n2 n3 n4
    switch $kind {
        p - n {
            add_mos $kind $w $l $n1 $n2 $n3 $n4
        }
        pnp {
            flush
            lappend emitters $n1
        }
        mim {
            flush
            mim $w $l $n1 $n2
        }
        hpo - nd {
            flush
            set index [lsearch $interleaved $name]
            if {$index < 0} {
                resistor $kind $w [unit_length $name $l $strips] $strips $n1 $n2
            } elseif {$index == 0} {
                foreach part [concat $interleaved [lreverse $interleaved]] {
                    lassign $rows($part) kind - w l strips a b
                    set unit [unit_length $part $l $strips]
                    set mid ${part}_mid
                    if {[incr drawn($part)] == 1} {
                        resistor $kind $w $unit [expr {$strips/2}] $a $mid
                    } else {
                        resistor $kind $w $unit [expr {$strips/2}] $mid $b
                    }
                }
            }
        }
    }
}
flush
if {$emitters ne ""} { pnp_array $emitters }
set rows_drawn [expr {$row + 1}]

#==============================================================================
# channels
#==============================================================================
# columns of a row must clear each other by metal3 spacing, or more beside
# a via3
for {set row 0} {$row < $rows_drawn} {incr row} {
    set previous {}
    foreach column [lsort -real -index 0 [lsearch -all -inline -index 4 $stubs $row]] {
        lassign $column x - - layer
        if {$previous ne ""} {
            lassign $previous xp - - layerp
            set space [expr {$layer == 4 || $layerp == 4 ? 0.85 : 0.78}]
            if {$x - $xp < $space} {
                error "row $row: columns at $xp and $x um are too close"
            }
        }
        set previous $column
    }
}

# VIN, the core's sensitive nets, GND as their shield, the other analog nets,
# then the switching nets
proc part {nets} {
    global switching sensitive
    set quiet {}
    set loud {}
    if {"vin" in $nets} { lappend quiet vin }
    foreach net $nets {
        if {$net in $sensitive} { lappend quiet $net }
    }
    if {"gnd" in $nets} { lappend quiet gnd }
    foreach net $nets {
        if {$net in $switching} {
            lappend loud $net
        } elseif {$net ni [concat vin gnd $sensitive]} {
            lappend quiet $net
        }
    }
    return [list $quiet $loud]
}

# an empty track between two neighbours: before the first switching net, and
# after the last sensitive net where no GND track follows it
proc gap {previous net loud quiet} {
    global sensitive
    if {$previous eq ""} { return 0 }
    if {$net eq [lindex $loud 0] && [llength $quiet]} { return 1 }
    return [expr {$previous in $sensitive && $net ni $sensitive && $net ne "gnd"}]
}

# each row sits on the channel of the row below, ports on its lowest tracks
set dy 0.0
for {set row 0} {$row < $rows_drawn} {incr row} {
    set here {}
    foreach column [lsearch -all -inline -index 4 $stubs $row] {
        lappend here [lindex $column 2]
    }
    set nets($row) {}
    foreach net [concat $ports $here] {
        if {[lsearch $here $net] >= 0 && [lsearch $nets($row) $net] < 0} {
            lappend nets($row) $net
        }
    }
    lassign [part $nets($row)] quiet loud
    set nets($row) [concat $quiet $loud]
    if {$row > 0} {
        set dy [expr {$track_y + 3.0 - $bottom_y($row)}]
    }
    set offset($row) $dy
    set track_y [expr {$dy + $top_y($row) + 2.0}]
    set previous {}
    foreach net $nets($row) {
        if {[gap $previous $net $loud $quiet]} {
            set track_y [expr {$track_y + 1.0}]
        }
        set y($row,$net) $track_y
        set track_y [expr {$track_y + 1.0}]
        set previous $net
    }
}

# spines for nets that reach more than one channel
set spines {}
for {set row 0} {$row < $rows_drawn} {incr row} {
    foreach net $nets($row) {
        if {[incr channels($net)] == 2} { lappend spines $net }
    }
}
lassign [part $spines] quiet loud
set spines [concat $quiet $loud]
set x_spine -2.0
set previous {}
foreach net $spines {
    if {[gap $previous $net $loud $quiet]} {
        set x_spine [expr {$x_spine - 1.0}]
    }
    set spine($net) $x_spine
    set x_spine [expr {$x_spine - 1.0}]
    set previous $net
}

for {set row 0} {$row < $rows_drawn} {incr row} {
    set dy $offset($row)
    foreach column [lsearch -all -inline -index 4 $stubs $row] {
        lassign $column x y0 net layer
        set yt $y($row,$net)
        if {$layer == 4} {
            rect metal4 [expr {$x-0.24}] $y0 [expr {$x+0.24}] [expr {$yt-$dy+0.24}]
            via3 $x [expr {$yt-$dy}]
        } else {
            rect metal3 [expr {$x-0.24}] $y0 [expr {$x+0.24}] [expr {$yt-$dy+0.24}]
        }
        via2 $x [expr {$yt-$dy}]
        lappend span($row,$net) $x
    }
    foreach net $nets($row) {
        set xs [lsort -real $span($row,$net)]
        set x1 [expr {[lindex $xs 0]-0.3}]
        if {[info exists spine($net)]} {
            set x1 [expr {$spine($net)-0.3}]
            via2 $spine($net) [expr {$y($row,$net)-$dy}]
        }
        rect metal2 $x1 [expr {$y($row,$net)-$dy-0.24}] \
            [expr {[lindex $xs end]+0.3}] [expr {$y($row,$net)-$dy+0.24}]
    }
    foreach command $drawing($row) {
        draw $command $dy
    }
}

# spines from the lowest channel of the net to the highest
set row spines
set drawing(spines) {}
foreach net $spines {
    set levels {}
    foreach key [array names y *,$net] { lappend levels $y($key) }
    set levels [lsort -real $levels]
    rect metal3 [expr {$spine($net)-0.24}] [expr {[lindex $levels 0]-0.24}] \
        [expr {$spine($net)+0.24}] [expr {[lindex $levels end]+0.24}]
}
foreach command $drawing(spines) { draw $command 0.0 }

#==============================================================================
# ports
#==============================================================================
set index 1
foreach net $ports {
    set row [lindex [lsort -integer [lmap key [array names y *,$net] {lindex [split $key ,] 0}]] 0]
    set xs [lsort -real $span($row,$net)]
    set x1 [expr {[info exists spine($net)] ? $spine($net) - 0.3 : [lindex $xs 0] - 0.3}]
    box [um $x1] [um [expr {$y($row,$net)-0.24}]] [um [expr {$x1+0.48}]] [um [expr {$y($row,$net)+0.24}]]
    label $net c metal2
    port make $index
    incr index
}

select top cell
puts "pac_bgr: [llength $stubs] columns in $rows_drawn rows, [llength $spines] spines,\
    [format %.1f [expr {[box width]/200.0}]] x [format %.1f [expr {[box height]/200.0}]] um"
gds write $out
quit -noprompt
