sampling_caps
* ------------------------------------------------------------------------------
* sampling_caps.sp
* Sampling capacitors Cs1 and Cs2 as the netlists hold them
* ------------------------------------------------------------------------------

.include ../../cells/int1_sc.spice
.include ../../cells/int2_sc.spice

* ---------------------------------------------------------------- supplies and phases
* int1_sc samples in P1 and int2_sc in P2. Each network gets its own VCM source,
* whose AC current is that of the positive sampling capacitor alone.
vsup   vdd    0      {vdd}
vlo    lo     0      0
vrefp  vrefp  0      0.8
vrefn  vrefn  0      0.2
vmid   mid    0      0.5
vcm1   vcm1   0      0.5
vcm2   vcm2   0      0.5

vin1p  in1p   0      dc 0.5  ac 1
vin1n  in1n   0      0.5
xs1    vdd    0      in1p   in1n   vrefp  vrefn  vcm1   vg1p   vg1n   out1p  out1n  lo     vdd
+      vdd    lo     vdd    lo     lo     vdd    lo     vdd    lo     vdd    int1_sc

vin2p  in2p   0      dc 0.5  ac 1
vin2n  in2n   0      0.5
xs2    vdd    0      in2p   in2n   vcm2   vg2p   vg2n   out2p  out2n
+      lo     vdd    lo     vdd    vdd    lo     vdd    lo     lo     vdd    int2_sc

* Floating virtual grounds and outputs are held at mid-supply for the operating point
rg1p   vg1p   mid    1g
rg1n   vg1n   mid    1g
ro1p   out1p  mid    1g
ro1n   out1n  mid    1g
rg2p   vg2p   mid    1g
rg2n   vg2n   mid    1g
ro2p   out2p  mid    1g
ro2n   out2n  mid    1g

* ---------------------------------------------------------------- analysis
* Capacitance from the current at 10 kHz, far below the switches' corners
.control
set num_threads=1
op
ac lin 1 10k 10k
let cs1 = mag(i(vcm1)) / (2 * pi * 10e3)
let cs2 = mag(i(vcm2)) / (2 * pi * 10e3)
echo "cs1_f = $&cs1"
echo "cs2_f = $&cs2"
quit
.endc

.end
