delay test, known delay after a rising edge
*------------------------------------------------------------------------------
* delay_known.sp   VFLK falls at 1 us, VGHM falls at 5 V/us from 3 us
*------------------------------------------------------------------------------
* VFLK crosses 50% at 1.005 us and VGHM is 0.1 V below VGH at 3.02 us, so
* the delay is 2.015 us. The rising edge at 0.5 us would give 2.515 us.
* expect: delay_us 2.015 0.002
vvflk vflk 0    pwl 0 0 0.5u 0 0.51u 3.3 1u 3.3 1.01u 0
vvgh  vgh  0    9.25
vvghm vghm 0    pwl 0 9.25 3u 9.25 3.95u 4.5 6u 4.5
.tran 1n 6u
.control
run
let meas_from = 0.2e-6
.endc
.include benches/meas/delay.ctl
.end
