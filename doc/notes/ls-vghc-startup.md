# pac_ls: GP drive before the VGHC regulator settles

## 1 Failure

The project row gp_drive asks for at least 4.5 V from VGH to GP wherever VGHM is due at VGH. The
function bench missed it at the slow corners (4.10 V at slow_hot and 4.11 V at slow_cold before
this work, schematic).

The runs below show where the drive is lost. The VGHC regulator is a PMOS follower whose gate sits
on the node where IBH leaves the sixteen-segment chain. Until IBH has pulled that node about 4.5 V
below VGH, the follower is off and VGHC sits near VGH/2, lifted further by each GP fall. At
slow_cold the node takes about 20 us after Enable to settle, because IBH must discharge the
16 um by 16 um capacitor to VGH through the chain's time constant. Once settled, VGHC rises only
0.12 V after each GP fall and returns within 5 us. The function bench's lowest readings are
therefore the level checks 27 us after Enable in the first period and 23 us after Enable at the end
of the sequence, both at VGH 8.5 V.

## 2 Attempts

Each attempt was run on one VFLK period at slow_cold (Enable 23 us before the VFLK fall, schematic),
reading VGH - VGHC just before the fall, and where it helped, on the whole function bench.

| attempt | change | one period, slow_cold | function bench |
|---|---|---|---|
| none | 16 um square capacitor to VGH | 4.11 V | 4.35 V at slow_cold and 4.30 V at slow_hot, gate stress 5.33 V at fast_hot |
| 1 | 8 um square | 4.50 V | 4.48 V at slow_cold, gate stress 5.495 V at fast_hot (xls.xlvoff) |
| 2 | 4 um square | 4.59 V | 4.57 V at slow_cold, gate stress 5.73 V at fast_hot (xls.xlvoff) |
| 3 | 16 um square, VGHC's divider at 28 of 52 diodes instead of 24 of 48 | 4.12 V | not run |

A smaller capacitor lets the node settle sooner, but it no longer carries the node along a VGH
ramp with Enable high. VGHC then lags the ramp and the shifter's latch gate sees more than 5.5 V,
which breaks the locked row gate_stress. The divider barely moves VGHC before regulation, because
the replica's mirror feeds VGHC while the follower is off. The 16 um capacitor is kept, and the row
stays open in signoff/pending. A start-up assist that pulls the node down at Enable, or an IBH that
settles sooner, is what remains.
