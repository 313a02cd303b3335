* Settling time of the cell currents after an enable step
* The including deck sets settle_cells, settle_case and settle_dc (the plot that holds each
* cell's operating-point current as cell0, cell1 and so on) and has the vectors settle_step,
* settle_cycle and the transient's cell currents under the same names.

.control
echo "$bench: settling of $settle_case"
let settle_worst = 0
let settle_worst_cell = -1
let settle_bad = 0

foreach c $settle_cells
  * read the cell, keeping placeholders if either vector is missing
  let current = 0
  let dc = 0
  let current = cell{$c}
  let dc = {$settle_dc}.cell{$c}
  let final = current[length(current) - 1]

  * refuse a cell that is missing, ends off or has not reached its operating point
  * The final value is the last sample, so it must agree with the operating point within
  * a fifth of the band, or the run was too short to tell.
  let refused = 1
  if length(current) ne length(time)
    echo "$bench: cell $c has no current in the transient"
  else
    if abs(dc) lt 1e-6
      echo "$bench: cell $c carries no current at its operating point"
    else
      if abs(final - dc) gt 0.001*abs(dc)
        echo "$bench: cell $c ends at $&final A against $&dc A at its operating point"
      else
        let refused = 0
      end
    end
  end
  let settle_bad = settle_bad + refused

  * take the first sample after the last one outside the band
  let outside = (time gt settle_step)*(abs(current - final) gt 0.005*abs(final))
  let last_out = vecmax(outside*time)
  let settle = vecmin(time + (time le last_out)) - settle_step
  if last_out = 0
    let settle = 0
  end
  if refused = 0
    let settle_cell_ns = 1e9*settle
    echo "$bench: cell $c within 0.5 % after $&settle_cell_ns ns"
  end
  if settle gt settle_worst
    let settle_worst = settle
    let settle_worst_cell = $c
  end
end

* report the worst cell, in ns and in logic cycles rounded up
let settle_ns = 1e9*settle_worst
let settle_cycles = ceil(settle_worst/settle_cycle - 1e-6)
if settle_bad = 0
  echo "settle_{$settle_case}_ns = $&settle_ns"
  echo "settle_{$settle_case}_cycles = $&settle_cycles"
  echo "settle_{$settle_case}_cell = $&settle_worst_cell"
else
  echo "$bench: no settling time for $settle_case, $&settle_bad cells refused"
end
echo "settle_{$settle_case}_refused = $&settle_bad"
.endc
