pacslew logic bench
*------------------------------------------------------------------------------
* logic.sp   sequencing gates through one line period
*------------------------------------------------------------------------------
vin     vin_s  0      {vdd}
rin     vin_s  vin    0.5
cin     vin    0      1u

* inputs through 1 kohm, 10 ns edges
ven     en_s   0      pwl 0 0 1u 0 1.01u {vdd} 19u {vdd} 19.01u 0
ren     en_s   en     1k
vrdy    rdy_s  0      pwl 0 0 1.5u 0 1.51u {vdd}
rrdy    rdy_s  rdy    1k
vvf     vf_s   0      pwl 0 {vdd} 3u {vdd} 3.01u 0 10u 0 10.01u {vdd} 12u {vdd} 12.01u 0
rvf     vf_s   vflk   1k
vtr     tr_s   0      pwl 0 0 5u 0 5.01u {vdd} 5.2u {vdd} 5.21u 0 14u 0 14.01u {vdd} 14.2u {vdd} 14.21u 0
rtr     tr_s   trip   1k
vdn     dn_s   0      pwl 0 {vdd} 3.2u {vdd} 3.21u 0 6u 0 6.01u {vdd} 7u {vdd} 7.01u 0 15u 0 15.01u {vdd}
rdn     dn_s   done   1k

* current read at the block's pin, behind the supply's own RC
vpin    vin    vin_dut 0
xdut    vin_dut 0 en vflk trip done rdy run cmp_en amp_en sink hold psw zero trip_reset  pac_logic
cl1 run 0 20f
cl2 cmp_en 0 20f
cl3 amp_en 0 50f
cl4 sink 0 100f
cl5 hold 0 50f
cl6 psw 0 50f
cl7 zero 0 200f

.tran 1n 20u
.control
run
meas tran tp1 when v(psw)=1.65 fall=1
meas tran ts1 when v(sink)=1.65 rise=1
meas tran ts2 when v(sink)=1.65 fall=1
meas tran th1 when v(hold)=1.65 rise=1
meas tran th2 when v(hold)=1.65 fall=1
meas tran tp2 when v(psw)=1.65 rise=2
let nov_ps = (ts1-tp1)*1e9
let nov_sh = (th1-ts2)*1e9
let nov_hp = (tp2-th2)*1e9
echo "nov_ps_ns = $&nov_ps"
echo "nov_sh_ns = $&nov_sh"
echo "nov_hp_ns = $&nov_hp"
meas tran iq avg i(vpin) from=16u to=18.9u
let iq_na = iq*1e9
echo "iq_na = $&iq_na"
.endc
.end
