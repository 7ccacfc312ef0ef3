Viecol buffer block, swing, current and tank loading

.param tank_peak=0.4 enable=1

* Supplies
Vcc vcc 0 {vdd}
Vcc_buffer vcc_buffer 0 {vdd}
Vddd vddd 0 {vddd}

* Buffer bias at code 4
Iref_source pref 0 100u
Xmirror_in pref pref vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u
Xmirror_out iref pref vcc vcc sg13_lv_pmos w=100u l=1u ng=10 as=19p ad=19p ps=126u pd=126u
Ramp2 vddd amp2 1k
Ramp1 0 amp1 1k
Ramp0 0 amp0 1k
Xbias iref amp2 amp1 amp0 vb vbuf vmid vhigh vddd 0 vco_bias

* Antiphase tank drive
Vtankp tank_drive_p 0 dc 1.35 ac 0.5 sin(1.35 {tank_peak} 5g 0 0 0)
Vtankn tank_drive_n 0 dc 1.35 ac 0.5 180 sin(1.35 {tank_peak} 5g 0 0 180)
Rtankp tank_drive_p tank_sense_p 10
Rtankn tank_drive_n tank_sense_n 10
Vsensep tank_sense_p tankp 0
Vsensen tank_sense_n tankn 0

* Enable through 1 kohm
Ven en_drive 0 {vddd*enable}
Ren en_drive en 1k

* Prescaler load
Cloadp outp 0 50f
Cloadn outn 0 50f
Rloadp outp 0 2k
Rloadn outn 0 2k

Xdut tankp tankn vbuf en outp outn vcc_buffer 0 vco_buf

.control
set num_threads=1

* Tank loading at 5 GHz
op
ac lin 3 4.9g 5.1g
let admittance = i(vsensep)/v(tankp)
let input_capacitance = imag(admittance)/(2*pi*frequency)*1e15
let input_resistance = 1/real(admittance)/1e3
meas ac input_capacitance_ff find input_capacitance at=5g
meas ac input_resistance_kohm find input_resistance at=5g

* At 0.4 V per side
tran 2p 10n 0 2p
let output_difference = v(outp) - v(outn)
meas tran output_max max output_difference from=8n to=10n
meas tran output_min min output_difference from=8n to=10n
let output_mvpp = (output_max - output_min)*1000
echo "output_mvpp = $&output_mvpp"
meas tran icc_mean avg i(vcc_buffer) from=8n to=10n
let icc_ma = -icc_mean*1000
echo "icc_ma = $&icc_ma"
* Large-signal input resistance
let tank_power = (v(tankp) - 1.35)*i(vsensep)
meas tran input_power avg tank_power from=8n to=10n
let input_resistance_large_kohm = 0.4*0.4/2/input_power/1e3
echo "input_resistance_large_kohm = $&input_resistance_large_kohm"

* At 0.8 V per side
alterparam tank_peak = 0.8
reset
tran 2p 10n 0 2p
let output_difference = v(outp) - v(outn)
meas tran output_max_large max output_difference from=8n to=10n
meas tran output_min_large min output_difference from=8n to=10n
let output_large_mvpp = (output_max_large - output_min_large)*1000
echo "output_large_mvpp = $&output_large_mvpp"
meas tran icc_mean_large avg i(vcc_buffer) from=8n to=10n
let icc_large_ma = -icc_mean_large*1000
echo "icc_large_ma = $&icc_large_ma"
let tank_power = (v(tankp) - 1.35)*i(vsensep)
meas tran input_power_large avg tank_power from=8n to=10n
let input_resistance_large_0p8_kohm = 0.8*0.8/2/input_power_large/1e3
echo "input_resistance_large_0p8_kohm = $&input_resistance_large_0p8_kohm"
let vce = v(vcc_buffer) - v(outp)
meas tran vce_peak_v max vce from=8n to=10n
let vbc = v(xdut.basep) - v(vcc_buffer)
meas tran vbc_peak_v max vbc from=8n to=10n

* Current with en low
alterparam tank_peak = 0.4
alterparam enable = 0
reset
tran 2p 10n 0 2p
meas tran icc_off_mean avg i(vcc_buffer) from=8n to=10n
let icc_off_ua = -icc_off_mean*1e6
echo "icc_off_ua = $&icc_off_ua"
.endc
.end
