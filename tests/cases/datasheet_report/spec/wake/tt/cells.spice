* The cells of bench wake
* core, extracted by Magic
