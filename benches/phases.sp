phases
vsupply vddd 0 {vddd}

* clock source and driver
vclock clock_in 0 pulse(0 {vddd} 10n 1n 1n 487.28125n 976.5625n)
xclock clock_in 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

xgen vddd 0 clk p1 p2 p1a p2a p1i p2i p1a_n p2a_n phase_generator

* switch gate loads
cp1 p1 0 200f
cp2 p2 0 200f
cp1a p1a 0 200f
cp2a p2a 0 200f
cp1i p1i 0 200f
cp2i p2i 0 200f
cp1a_n p1a_n 0 200f
cp2a_n p2a_n 0 200f

.tran 0.05n 2980n

.control
run
let low = 0.1*v(vddd)[0]
let mid = 0.5*v(vddd)[0]
let high = 0.9*v(vddd)[0]
let unset = 1e30

* gaps between the 10 % points, third clock period
let p2_off = unset
let p1_on = unset
let p1_off = unset
let p2_on = unset
meas tran p2_off when v(p2)=$&low fall=1 td=1900n
meas tran p1_on when v(p1)=$&low rise=1 td=1900n
meas tran p1_off when v(p1)=$&low fall=1 td=1900n
meas tran p2_on when v(p2)=$&low rise=1 td=1900n

* advance, from p1a and p2a at 10 % to p1 and p2 at 90 %
let p1a_off = unset
let p2a_off = unset
let p1_end = unset
let p2_end = unset
meas tran p1a_off when v(p1a)=$&low fall=1 td=1900n
meas tran p2a_off when v(p2a)=$&low fall=1 td=1900n
meas tran p1_end when v(p1)=$&high fall=1 td=1900n
meas tran p2_end when v(p2)=$&high fall=1 td=1900n

* current-switch overlap above 90 %
let p1i_on = unset
let p2i_off = unset
let p2i_on = unset
let p1i_off = unset
meas tran p1i_on when v(p1i)=$&high rise=1 td=1900n
meas tran p2i_off when v(p2i)=$&high fall=1 td=1900n
meas tran p2i_on when v(p2i)=$&high rise=1 td=1900n
meas tran p1i_off when v(p1i)=$&high fall=1 td=1900n

* sampling windows at 50 %
let p1a_rise = unset
let p1a_fall = unset
let p2a_rise = unset
let p2a_fall = unset
meas tran p1a_rise when v(p1a)=$&mid rise=1 td=1900n
meas tran p1a_fall when v(p1a)=$&mid fall=1 td=1900n
meas tran p2a_rise when v(p2a)=$&mid rise=1 td=1900n
meas tran p2a_fall when v(p2a)=$&mid fall=1 td=2000n

* edges from 10 % to 90 %
let edges = 0
let edge_count = 0
foreach node p1 p2 p1a p2a
  let rise_time = unset
  let fall_time = unset
  meas tran rise_time trig v($node) val=$&low rise=1 td=1900n targ v($node) val=$&high rise=1 td=1900n
  meas tran fall_time trig v($node) val=$&high fall=1 td=1900n targ v($node) val=$&low fall=1 td=1900n
  if rise_time < 1e29
    let edge_count = edge_count + 1
  end
  if fall_time < 1e29
    let edge_count = edge_count + 1
  end
  if rise_time > edges
    let edges = rise_time
  end
  if fall_time > edges
    let edges = fall_time
  end
end

let gap_rise = p1_on - p2_off
let gap_fall = p2_on - p1_off
let gap_ns = 1e9*min(gap_rise, gap_fall)
let advance_ns = 1e9*min(p1_end - p1a_off, p2_end - p2a_off)
let overlap_ns = 1e9*min(p2i_off - p1i_on, p1i_off - p2i_on)
let edge_ns = 1e9*edges
let sample_ns = 1e9*min(p1a_fall - p1a_rise, p2a_fall - p2a_rise)

* a failed measure leaves its sentinel in place
let failures = 0
foreach figure p2_off p1_on p1_off p2_on p1a_off p2a_off p1_end p2_end p1i_on p2i_off p2i_on p1i_off p1a_rise p1a_fall p2a_rise p2a_fall
  if $figure > 1e29
    let failures = failures + 1
  end
end
if failures + 8 - edge_count > 0
  echo "phases: a measure failed"
  quit 1
end

echo "gap_ns = $&gap_ns"
echo "advance_ns = $&advance_ns"
echo "overlap_ns = $&overlap_ns"
echo "edge_ns = $&edge_ns"
echo "sample_ns = $&sample_ns"
.endc
.end
