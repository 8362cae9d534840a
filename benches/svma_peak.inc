* ------------------------------------------------------------------------------
* svma_peak.inc
* Class-AB DC transfer bench body shared by both SVMAs
* ------------------------------------------------------------------------------

* The deck places the amplifier xa and the replicas of its tails (the meters
* vrtn and vrtp), and sets kz and kb with .csparam.

* ---------------------------------------------------------------- supplies
vsup   vdd    0      {vdd}
vcm0   vcm    0      0.5
ibias  vdd    ibias  1u
rbias  vdd    ibias  100meg
xb     vdd    0      ibias  vbn    vcasn  vcasp  bias

* ---------------------------------------------------------------- phases
* Off for 2 us, so that the CMFB samples VCM, then on for the rest of the run
von    on0    0      pwl(0 0 2u 0 2.002u {vdd})
ron    on0    on     1k
vonb   onb0   0      pwl(0 {vdd} 2u {vdd} 2.002u 0)
ronb   onb0   onb    1k

* ---------------------------------------------------------------- input sweep
* vid rests at zero until 3 us, then ramps to +0.3 V, to -0.3 V and back, slowly
* against the amplifier's poles, around VCM through 1 kohm.
vid    vd     0      pwl(0 0 3u 0 13u 0.3 33u -0.3 43u 0)
eip    inps   vcm    vd     0      0.5
ein    inns   vcm    vd     0      -0.5
rip    inps   inp    1k
rin    inns   inn    1k

* ---------------------------------------------------------------- outputs held at VCM
* Current out of the amplifier into an output reads negative.
vhp    vcm    outp   0
vhn    vcm    outn   0

* ---------------------------------------------------------------- analysis
.control
set wr_singlescale
set wr_vecnames
echo "kz = $&kz"
echo "kb = $&kb"
tran 10n 43u
wrdata peak.txt v(vd) i(vhp) i(vhn) i(vrtn) i(vrtp)
quit
.endc
