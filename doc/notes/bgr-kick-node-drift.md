# pac_bgr: |Vbs| of the mirror gate kick switches

## 1 Failure

The function testbench at fast_hot printed vbs_max_v = 6.10 V, at xmgs of pac_bgr's mirror gate
kick (schematic). Its source, kg, sits between the ready switch and the kick devices, and once RDY
is high every device on it is off.

## 2 Change

kg and kgs are held at GND through two small NMOS switches while RDY is high. The same change was
made once before and taken back, because one bgr_start case failed (fast_hot, 1 ms ramp, Enable
after the ramp). That failure came from the testbench's 2 us step limit (pac_bgr: RDY held low by
vok under mismatch, section 4). With the 100 ns limit all 40 bgr_start cases pass with the clamps
in place (signoff sim, schematic).

## 3 Status

The function testbench at fast_hot (signoff sim, schematic) then gave vbs_max_v = 5.86 V, still at
xmgs and kg, against 5.5 V. The state in which kg leaves the rails was not found in this round,
and the row vbs_stress stays in signoff/pending. Note that the generated stress lines for the
function testbench do not yet list the devices added to pac_bgr in this round.
