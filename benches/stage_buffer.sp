goldphase input buffer gain at 2.45 GHz

.include stage_ports.inc

* the cell with the chain's tuning and shunt inductors
xdut gate out ibias gbias rf_en precharge vdd 0 buffer
xtune gate gbias lumped_inductor l=4n
xshunt vdd out lumped_inductor l=9n

.control
save port2
ac lin 1 2.45e9 2.45e9
let s21_db = db(2*v(port2))
echo "s21_db = $&s21_db"
.endc
.end
