goldphase SPDT between 50 ohm ports

* supply
vsupply vdd 0 {vdd}

* select, low first (throw0 through, throw1 absorbed), then high
vsel sel 0 0

* common driven through 50 ohm, both throws on 50 ohm
vsource source 0 dc 0 ac 1
rsource source common 50
rload0 throw0 0 50
rload1 throw1 0 50

xdut common throw0 throw1 sel vdd 0 spdt
.csparam high={vdd}

.control
* S21 = 2 V(throw) / V(open-circuit source); point 2 of 5 is 2.45 GHz
ac lin 5 2.4e9 2.5e9
let s0 = 2*v(throw0)/v(source)
let iso1 = 2*v(throw1)/v(source)
let f0 = frequency[2]
let loss0 = -db(s0[2])
let phase0 = 180/pi*cph(s0)[2]
let leak1 = -db(iso1[2])
echo "spdt bench: sel low, throw0 loss $&loss0 dB, phase $&phase0 deg, throw1 isolation $&leak1 dB at $&f0 Hz"

alter vsel dc = $&high
ac lin 5 2.4e9 2.5e9
let s1 = 2*v(throw1)/v(source)
let iso0 = 2*v(throw0)/v(source)
let loss1 = -db(s1[2])
let phase1 = 180/pi*cph(s1)[2]
let leak0 = -db(iso0[2])
echo "spdt bench: sel high, throw1 loss $&loss1 dB, phase $&phase1 deg, throw0 isolation $&leak0 dB"

* worst loss, and the phase difference taken from the ratio so that it cannot wrap. With
* ideal select drivers the extracted throws differ by under 1e-4 deg; the rest of the
* difference comes from the select chain, where selb, which carries some RF through the
* gate resistors, also drives the second inverter.
let loss_db = ac1.loss0
if loss1 > ac1.loss0
  let loss_db = loss1
end
let ratio = ac1.s0/s1
let throw_phase_delta_deg = abs(180/pi*cph(ratio)[2])
echo "loss_db = $&loss_db"
echo "throw_phase_delta_deg = $&throw_phase_delta_deg"
.endc
.end
