* Skew between V_CP and V_SW for every driven slice of the bank, worst edge
* of all. Each edge is measured with trig and targ, so the skew is a direct
* difference and not the difference of two absolute times near 20 us.
* Expects t_from, periods, level5 and driven (b_fix, b_half, b4 to b0) to be
* set, and the slices at v(xdut.b_*).
.control
let skew_rise_ps = 0
let skew_fall_ps = 0
let slice = 0
foreach node b_fix b_half b4 b3 b2 b1 b0
  if driven[slice] gt 0
    let worst_rise = 0
    let worst_fall = 0
    let edge = 1
    while edge le periods
      * a missing edge leaves the 1 s placeholder, which no limit passes
      let late_rise = 1
      let late_fall = 1
      meas tran late_rise trig v(vsw) val=$&level5 rise=$&edge td=$&t_from targ v(xdut.$node) val=$&level5 fall=$&edge td=$&t_from
      meas tran late_fall trig v(vsw) val=$&level5 fall=$&edge td=$&t_from targ v(xdut.$node) val=$&level5 rise=$&edge td=$&t_from
      let late_rise = late_rise / 1p
      let late_fall = late_fall / 1p
      if abs(late_rise) gt abs(worst_rise)
        let worst_rise = late_rise
      end
      if abs(late_fall) gt abs(worst_fall)
        let worst_fall = late_fall
      end
      let edge = edge + 1
    end
    echo "skew of $node: $&worst_rise ps at the rising V_SW edge, $&worst_fall ps at the falling"
    if abs(worst_rise) gt abs(skew_rise_ps)
      let skew_rise_ps = worst_rise
    end
    if abs(worst_fall) gt abs(skew_fall_ps)
      let skew_fall_ps = worst_fall
    end
  end
  let slice = slice + 1
end
let skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) gt skew_ps
  let skew_ps = abs(skew_fall_ps)
end
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "skew_ps = $&skew_ps"
.endc
