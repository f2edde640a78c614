* tilref trim block: current into tsum against the trim code, MN0 fed from an ideal itot

Vdd vdd 0 dc {vdd}
Vpd pd 0 dc 0

* itot into the MN0 diode through its cascode
Iref vdd ngate dc 10u

* ncasc from a copy of the mirror's bias diode at its 0.4 uA
Ibias vdd ncasc dc 0.4u
XMB2 ncasc ncasc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tsum held one PMOS diode drop below vdd, as MP0 holds it
Vtsum vdd tsum dc 0.6

* trim pins from 0/1 selectors, scaled to the supply
Et0 trim0 0 sel0 0 {vdd}
Et1 trim1 0 sel1 0 {vdd}
Et2 trim2 0 sel2 0 {vdd}
Et3 trim3 0 sel3 0 {vdd}
Et4 trim4 0 sel4 0 {vdd}
Et5 trim5 0 sel5 0 {vdd}
Vsel0 sel0 0 dc 0
Vsel1 sel1 0 dc 0
Vsel2 sel2 0 dc 0
Vsel3 sel3 0 dc 0
Vsel4 sel4 0 dc 0
Vsel5 sel5 0 dc 0

Xdut vdd 0 pd ngate ncasc tsum trim0 trim1 trim2 trim3 trim4 trim5 tilref_trim

.control
* e is the code with trim5 inverted, so tsum carries itot (40 + e) / 72.
* Each column below is one e, from 0 to 63 through every single bit.
compose e values 0 1 2 4 8 16 32 63
compose s0 values 0 1 0 0 0 0 0 1
compose s1 values 0 0 1 0 0 0 0 1
compose s2 values 0 0 0 1 0 0 0 1
compose s3 values 0 0 0 0 1 0 0 1
compose s4 values 0 0 0 0 0 1 0 1
compose s5 values 1 1 1 1 1 1 0 0
compose itsum values 0 0 0 0 0 0 0 0
let k = 0
while k < 8
  let v0 = s0[k]
  let v1 = s1[k]
  let v2 = s2[k]
  let v3 = s3[k]
  let v4 = s4[k]
  let v5 = s5[k]
  alter vsel0 dc = $&v0
  alter vsel1 dc = $&v1
  alter vsel2 dc = $&v2
  alter vsel3 dc = $&v3
  alter vsel4 dc = $&v4
  alter vsel5 dc = $&v5
  op
  let itsum[k] = i(vtsum)
  destroy
  let k = k + 1
end

* weight of each bit against one unit of the full span
let unit = (itsum[7] - itsum[0]) / 63
let err = vector(6)
let worst = 0
let b = 0
while b < 6
  let err[b] = 100 * ((itsum[b + 1] - itsum[0]) / (e[b + 1] * unit) - 1)
  if abs(err[b]) > worst
    let worst = abs(err[b])
  end
  let b = b + 1
end
let itsum_ua = itsum * 1e6
let bit_error_pct = worst
let mid_ratio = itsum[6] / 10u
let span_ratio = itsum[7] / itsum[0]
print itsum_ua
print err
print bit_error_pct mid_ratio span_ratio
.endc
.end
