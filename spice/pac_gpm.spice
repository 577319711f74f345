*------------------------------------------------------------------------------
* pac_gpm.spice   GPM controller top
*------------------------------------------------------------------------------
.subckt pac_gpm vin vadd vgh gnd en vflk vghm

*------------------------------------------------------------------------------
* blocks
*------------------------------------------------------------------------------
xbgr    vin gnd en vref vt iref1 ib ibh rdy                          pac_bgr
xinteg  vin gnd iref1 vref run cmp_en trip trip_reset                pac_integ
xsink   vin gnd vghm vadd vt ib amp_en sink done                     pac_sink
xls     vin gnd vgh ibh psw gp vghc rail                             pac_ls
xout    vgh vadd vghm gnd gp vghc rail hold zero                     pac_out
xlogic  vin gnd en vflk trip done rdy run cmp_en amp_en sink hold psw zero trip_reset  pac_logic

*------------------------------------------------------------------------------
* estimated wire loads
*------------------------------------------------------------------------------
* 0.2 fF/um of minimum metal over the routes expected across a 0.6 mm block
cw_vref   vref    gnd  40f
cw_vt     vt      gnd  60f
cw_iref1  iref1   gnd  30f
cw_ib     ib      gnd  60f
cw_ibh    ibh     gnd  60f
cw_rdy    rdy     gnd  20f
cw_run    run     gnd  20f
cw_cmp    cmp_en  gnd  20f
cw_trip   trip    gnd  20f
cw_tres   trip_reset  gnd  20f
cw_amp    amp_en  gnd  40f
cw_sink   sink    gnd  40f
cw_done   done    gnd  40f
cw_hold   hold    gnd  40f
cw_psw    psw     gnd  40f
cw_zero   zero    gnd  40f
* gp and vghc run wide beside the output pair
cw_gp     gp      gnd  100f
cw_vghc   vghc    gnd  100f
* shifter rail shared by both shifters
cw_rail   rail    gnd  60f
* output bus and pad
cw_vghm   vghm    gnd  1p
.ends pac_gpm
