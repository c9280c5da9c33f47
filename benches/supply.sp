* LNA supply rejection through the package, ripple on the die's VDD and VDD_BUF wires
.include package.spice

.param iref=50u

* SUPPLIES AND REFERENCE
* The board decouples its own VDD, so Ld and VDD_TANK stay quiet. Ripple from the chip's other
* blocks reaches the board end of the VDD and VDD_BUF bond wires.
vpin PIN_VDD 0 dc {vdd} ac 0
vpin_buffer PIN_VDD_BUF 0 dc {vdd} ac 0
vboard BOARD_VDD 0 {vdd}
iref BOARD_VDD IBIAS {iref}
vgain gain_drive 0 {vdd}
rgain gain_drive GAIN_HI 1k
venable enable_drive 0 {vdd}
renable enable_drive ENABLE 1k
.param band_hi=0
vband band_drive 0 {band_hi*vdd}
rband band_drive BAND_HI 1k

* SOURCE AND LOAD
rsource RF_IN 0 50
rload RF_OUT 0 50

xdut RF_IN RF_OUT GAIN_HI BAND_HI ENABLE IBIAS PIN_VDD PIN_VDD_BUF BOARD_VDD packaged_lna

.control
* The sweep reads 10 MHz, 1.005 GHz and 2 GHz, since ngspice returns a single point for ac lin 2.
* Each pin is driven with 1 V, so v(RF_OUT) is the ratio.
* HIGH GAIN
alter vpin acmag = 1
ac lin 3 10e6 2e9
let psr_vdd_hg_db = db(v(RF_OUT)[2])
let psr_vdd_hg_10meg_db = db(v(RF_OUT)[0])
echo "psr_vdd_hg_db = $&psr_vdd_hg_db"
echo "psr_vdd_hg_10meg_db = $&psr_vdd_hg_10meg_db"

alter vpin acmag = 0
alter vpin_buffer acmag = 1
ac lin 3 10e6 2e9
let psr_buf_hg_db = db(v(RF_OUT)[2])
let psr_buf_hg_10meg_db = db(v(RF_OUT)[0])
echo "psr_buf_hg_db = $&psr_buf_hg_db"
echo "psr_buf_hg_10meg_db = $&psr_buf_hg_10meg_db"

alter vpin acmag = 1
ac lin 3 10e6 2e9
let psr_both_hg_db = db(v(RF_OUT)[2])
let psr_both_hg_10meg_db = db(v(RF_OUT)[0])
echo "psr_both_hg_db = $&psr_both_hg_db"
echo "psr_both_hg_10meg_db = $&psr_both_hg_10meg_db"

* LOW GAIN
alter vgain dc = 0
alter vpin_buffer acmag = 0
ac lin 3 10e6 2e9
let psr_vdd_lg_db = db(v(RF_OUT)[2])
let psr_vdd_lg_10meg_db = db(v(RF_OUT)[0])
echo "psr_vdd_lg_db = $&psr_vdd_lg_db"
echo "psr_vdd_lg_10meg_db = $&psr_vdd_lg_10meg_db"

alter vpin acmag = 0
alter vpin_buffer acmag = 1
ac lin 3 10e6 2e9
let psr_buf_lg_db = db(v(RF_OUT)[2])
let psr_buf_lg_10meg_db = db(v(RF_OUT)[0])
echo "psr_buf_lg_db = $&psr_buf_lg_db"
echo "psr_buf_lg_10meg_db = $&psr_buf_lg_10meg_db"

alter vpin acmag = 1
ac lin 3 10e6 2e9
let psr_both_lg_db = db(v(RF_OUT)[2])
let psr_both_lg_10meg_db = db(v(RF_OUT)[0])
echo "psr_both_lg_db = $&psr_both_lg_db"
echo "psr_both_lg_10meg_db = $&psr_both_lg_10meg_db"
.endc
