* The cells of bench divider
* chop_load, extracted by the project
* chop_load
.subckt chop_load A B
.ends chop_load
* ota, extracted by the project
* ota
.subckt ota A B
.ends ota
* mixer
.subckt mixer A B
.ends mixer
* trim
.subckt trim A B
.ends trim
* comparator
.subckt comparator A B
.ends comparator
* bias
.subckt bias A B
.ends bias
