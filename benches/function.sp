Viecol whole circuit at band 8, amplitude 4, mid tuning
.param band=8 amp=4 vtune=0.6 en_start=1 ten=1n
* Every block, so that a configuration which supplies only some of them still runs
.include ../spice/vco.spice
.include ../spice/vco_core.spice
.include ../spice/vco_ind.spice
.include ../spice/vco_bank.spice
.include ../spice/vco_var.spice
.include ../spice/vco_bias.spice
.include ../spice/vco_buf.spice
.include fixture.spice

* Kick across the tank
Ikick xvco.tankn xvco.tankp PULSE(0 2m 10p 10p 10p 100p 1)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 2p 14n 0 2p
wrdata function.txt v(outp) v(outn)
.endc
.end
