ladder: T0 to T3 attenuation of the ladder alone at 770 MHz

* each tap carries its cell's gate capacitance at VCTRL_MAX (schematic, tt),
* cells 0 to 2 held off and cell 3 on, and its R_ISO to the replica gate
vin in 0 dc 0 ac 1
xdut in t0 t1 t2 t3 0 ladder
cgate0 t0 0 0.45p
cgate1 t1 0 0.23p
cgate2 t2 0 0.29p
cgate3 t3 0 0.46p
riso0 t0 0 2k
riso1 t1 0 5k
riso2 t2 0 5k
riso3 t3 0 5k

.control
set num_threads=1
ac lin 1 770e6 770e6
let span = db(v(t0) / v(t3))
let input_share = db(v(t0) / v(in))
let step1 = db(v(t0) / v(t1))
let step2 = db(v(t1) / v(t2))
let step3 = db(v(t2) / v(t3))
echo "span_770_db = $&span"
echo "t0_over_in_db = $&input_share"
echo "step1_db = $&step1"
echo "step2_db = $&step2"
echo "step3_db = $&step3"
.endc
.end
