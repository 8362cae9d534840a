* The cells of bench svma1_gain
* svma1, extracted by the project
.subckt svma1 a b
.ends
