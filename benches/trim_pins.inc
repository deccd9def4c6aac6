* CAL AND TRIM PINS
* trim is the signed code: trim_sign is high for a negative code, and the
* magnitude's bits come from its absolute value.
.param cal=0 trim=0
.param trim_mag={min(abs(trim), 127)}
Vcal cal 0 {vdd*cal}
Vtsign trim_sign 0 {vdd*(trim<0)}
Vt0 trim0 0 {vdd*(trim_mag-2*floor(trim_mag/2))}
Vt1 trim1 0 {vdd*(floor(trim_mag/2)-2*floor(trim_mag/4))}
Vt2 trim2 0 {vdd*(floor(trim_mag/4)-2*floor(trim_mag/8))}
Vt3 trim3 0 {vdd*(floor(trim_mag/8)-2*floor(trim_mag/16))}
Vt4 trim4 0 {vdd*(floor(trim_mag/16)-2*floor(trim_mag/32))}
Vt5 trim5 0 {vdd*(floor(trim_mag/32)-2*floor(trim_mag/64))}
Vt6 trim6 0 {vdd*floor(trim_mag/64)}
