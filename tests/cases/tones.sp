* ----------------------------------------------------------------------------
* tones.sp    Tone records for the measurement tests
* ----------------------------------------------------------------------------
* Run in tests/cases with ngspice -b tones.sp. main.dat holds 0.2 V at
* 1.5 GHz and 0.02 V at 0.75 GHz (20 dB apart), tone.dat 0.25 V at 1.0 GHz
* on a 0.1 V offset.

VWANT  mid  0    dc 0 sin(0 0.2 1.5e9 0 0 30)
VBLK   lna  mid  dc 0 sin(0 0.02 0.75e9 0 0 -70)
VTONE  one  0    dc 0 sin(0.1 0.25 1e9 0 0 45)
R1     lna  0    1k
R2     one  0    1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 6n 2n 5p
linearize v(lna)
wrdata main.dat v(lna)
tran 10p 5n 1n 10p
linearize v(one)
wrdata tone.dat v(one)
.endc
.end
