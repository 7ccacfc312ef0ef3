Viecol band coverage over all codes at the tuning extremes

* Amplitude code 0, the code that the trim picks
* The amplitude bench prints the picked code as trim_code at every corner. When it reads other
* than 0 at any corner, this deck follows it.
.param band=0 amp=0 vtune=0 en_start=1 ten=1n
.include ../spice/vco.spice
.include fixture.spice

* Kick across the tank
Ikick xvco.tankn xvco.tankp PULSE(0 8m 10p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam band=$code
  alterparam vtune=0
  reset
  tran 2p 9.5n 0 2p
  wrdata cov_{$code}_lo.txt v(outp) v(outn)
  alterparam vtune=1.2
  reset
  tran 2p 9.5n 0 2p
  wrdata cov_{$code}_hi.txt v(outp) v(outn)
end
.endc
.end
