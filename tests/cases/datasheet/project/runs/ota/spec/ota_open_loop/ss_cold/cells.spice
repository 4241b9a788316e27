* The cells of bench ota_open_loop
* ota, extracted by the project
* ota
.subckt ota A B
.ends ota
