* ----------------------------------------------------------------------------
* board.sp    Off-chip coils and pad of the benches
* ----------------------------------------------------------------------------
* R-L-R coil: Rs = w0 L / 60 and Rp = 60 w0 L put the peak Q of 30 at fq,
* the geometric centre of the board's band. Single band: 1.41 GHz, falling
* to 28.3 at 1.0 and 2.0 GHz, so the coils never flatter the filter at either
* end of the band. The model and the settings tables read each board's
* values from its .subckt line (model/elements.py, read_board), so they are
* given there and nowhere else.

.subckt board_coil A B l=10n fq=1.41421e9
.param w0 = {2*3.14159265*fq}
RS  A  M  {w0*l/60}
L1  M  B  {l}
RP  A  B  {60*w0*l}
.ends board_coil

* ----------------------------------------------------------------------------
* Single band, 1.0 to 2.0 GHz
* ----------------------------------------------------------------------------
* source, series coil, shunt coil and pad at RFIN
.subckt board SRC RFIN VSS ls=22n lp=10n fq=1.41421e9 pad=80f
XL1   SRC   RFIN  board_coil  l={ls}  fq={fq}
XL2   RFIN  VSS   board_coil  l={lp}  fq={fq}
XPAD  RFIN  VSS   cparasitic  c={pad}
.ends board

* ----------------------------------------------------------------------------
* Band A, 0.70 to 1.40 GHz
* ----------------------------------------------------------------------------
* Leff 13.7 nH with Ls 31 nH keeps the source's share of the bandwidth,
* Rs Leff / (2 pi Ls^2), at 113 MHz. The tune runs of the extracted cores
* put the lowest code at 0.624 to 0.674 GHz (ss_cold_cmin) and the highest
* at 1.477 (ss_hot) to 1.498 GHz over the five corners, 26 MHz inside
* 0.70 GHz and 25 MHz above the 1.452 GHz of the wiring room, so the pair
* is not moved.
.subckt board_a SRC RFIN VSS ls=31n lp=24.5n fq=0.98995e9 pad=80f
XL1   SRC   RFIN  board_coil  l={ls}  fq={fq}
XL2   RFIN  VSS   board_coil  l={lp}  fq={fq}
XPAD  RFIN  VSS   cparasitic  c={pad}
.ends board_a

* ----------------------------------------------------------------------------
* Band B, 1.40 to 2.70 GHz
* ----------------------------------------------------------------------------
* The top of the band binds. Its 50 ohm share, Rs Leff / (2 pi Ls^2), is cut
* from 112.5 MHz (Ls 16.4 nH) to 92 MHz with Ls 18.1 nH, which still leaves
* 12 dB of return loss there. Leff 3.80 nH holds the highest code above
* 2.80 GHz at ss_hot and the lowest below 1.40 GHz at every corner. Cx is a
* lossless capacitor at RFB, left at 0: a 0.10 pF part of the customary
* +/-0.05 pF moves the top setting's centre by about 65 MHz for 4 MHz of
* bandwidth.
.subckt board_b SRC RFIN VSS ls=18.1n lp=4.81n cx=0 fq=1.94422e9 pad=80f
XL1   SRC   RFIN  board_coil  l={ls}  fq={fq}
XL2   RFIN  VSS   board_coil  l={lp}  fq={fq}
XPAD  RFIN  VSS   cparasitic  c={pad}
CX    RFIN  VSS   {cx}
.ends board_b
