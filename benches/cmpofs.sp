cmpofs: the comparator's input offset, the short bench of the mismatch rows
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../cells/comparator.sp

vdd vdd 0 {vdd}
.include cmp_alone.inc

.control
save v(q) v(vdd)
op
let vh = v(vdd)/2
set vh = "$&vh"
set lo = -0.04
set hi = 0.04
repeat 12
  let mid = ($lo + $hi)/2
  let midh = mid/2
  let midn = -mid/2
  set midv = "$&mid"
  alter voffp dc = $&midh
  alter voffn dc = $&midn
  tran 0.1n 190n
  let qv = v(q)[length(v(q)) - 1]
  if qv > $vh
    set hi = "$midv"
  else
    set lo = "$midv"
  end
  destroy
end
let offset = 500*($lo + $hi)
echo "offset_mv = $&offset"
.endc
.end
