* The cells of bench ac
* core, extracted by Magic
