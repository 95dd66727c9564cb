* ----------------------------------------------------------------------------
* board.sp    Off-chip coils and pad of the benches
* ----------------------------------------------------------------------------
* R-L-R coil: Rs = w0 L / 60 and Rp = 60 w0 L put the peak Q of 30 at
* 1.41 GHz, falling to 28.3 at 1.0 and 2.0 GHz, so the coils never flatter
* the filter at either end of the band.

.subckt board_coil A B l=10n
.param w0 = {2*3.14159265*1.41421e9}
RS  A  M  {w0*l/60}
L1  M  B  {l}
RP  A  B  {60*w0*l}
.ends board_coil

* source, series coil, shunt coil and pad at RFIN
.subckt board SRC RFIN VSS
XL1   SRC   RFIN  board_coil  l=22n
XL2   RFIN  VSS   board_coil  l=10n
XPAD  RFIN  VSS   cparasitic  c=80f
.ends board
