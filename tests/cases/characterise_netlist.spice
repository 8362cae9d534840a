* cells of a test bench: amp drawn and flattened, amp2 from its schematic
.subckt amp VDD VSS INP INN OUTP OUTN
X1 tail INP gnp tail sg13_lv_pmos w=1u l=1u
X2 xcm_cm ON xcm_ref VDD sg13_lv_pmos w=1u l=0.13u
.ends amp
.subckt cmfb VDD VSS REF CM
xm1 CM REF VSS VSS sg13_lv_nmos w=1u l=1u
.ends cmfb
.subckt amp2 VDD VSS INP INN OUTP OUTN
xcm VDD VSS ref cm cmfb
xm1 tail INP gnp tail sg13_lv_pmos w=1u l=1u
.ends amp2
