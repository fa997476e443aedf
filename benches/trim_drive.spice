* ---------------------------------------------------------------------------
* trim_drive.spice  Trim pins from a signed code, through 1 kohm
* ---------------------------------------------------------------------------

.subckt trim_drive trim5 trim4 trim3 trim2 trim1 trim0 trim_sign code=0
.param mag = {abs(code)}
.param neg = {code < 0 ? 1 : 0}
.param b5  = {floor(mag / 32)}
.param b4  = {floor(mag / 16) - 2 * floor(mag / 32)}
.param b3  = {floor(mag / 8)  - 2 * floor(mag / 16)}
.param b2  = {floor(mag / 4)  - 2 * floor(mag / 8)}
.param b1  = {floor(mag / 2)  - 2 * floor(mag / 4)}
.param b0  = {mag             - 2 * floor(mag / 2)}
vt5 t5 0 {b5 * vdd}
vt4 t4 0 {b4 * vdd}
vt3 t3 0 {b3 * vdd}
vt2 t2 0 {b2 * vdd}
vt1 t1 0 {b1 * vdd}
vt0 t0 0 {b0 * vdd}
vts ts 0 {neg * vdd}
rt5 t5 trim5     1k
rt4 t4 trim4     1k
rt3 t3 trim3     1k
rt2 t2 trim2     1k
rt1 t1 trim1     1k
rt0 t0 trim0     1k
rts ts trim_sign 1k
.ends trim_drive
