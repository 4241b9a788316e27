* The cells of bench drive
* chop_load, extracted by the project
* chop_load
.subckt chop_load A B
.ends chop_load
* lo_drive
.subckt lo_drive A B
.ends lo_drive
* chop_drive
.subckt chop_drive A B
.ends chop_drive
* mixer
.subckt mixer A B
.ends mixer
* bias
.subckt bias A B
.ends bias
