* Even and odd UI widths
* The including deck sets even_odd in .control to the streams it measures, and has the resampled
* vectors time, t0, step, warm, before and last, and ck_rise, per, ui and vhalf.

.control
* split each stream's crossings by launching edge, polarity and bit n-2
echo "$bench: even and odd UIs"
let even_odd_ui_ps = 0
let even_odd_measured = 1
let shift = floor(1.5*ui/step + 0.5)
let after = shift + 1
let earlier = before - shift
foreach stream $even_odd
  let x = v($stream)
  let x0 = x[$&shift,$&before]
  let x1 = x[$&after,$&last]
  let past = x[0,$&earlier] gt vhalf
  let hit = warm[$&shift,$&before]*abs((x1 gt vhalf) - (x0 gt vhalf))
  let crossing = t0[$&shift,$&before] + step*(vhalf - x0)/(x1 - x0 + 1 - hit)

  * centre the crossings in one UI, shifting by half a UI if they wrap
  let offset = crossing - ck_rise
  let phase = offset - ui*floor(offset/ui)
  let wrapped = vecmax(hit*phase) - vecmin(hit*phase + (1 - hit)*ui) gt ui/2
  let phase = offset + wrapped*ui/2 - ui*floor((offset + wrapped*ui/2)/ui) - wrapped*ui/2
  let center = mean(hit*phase)/(mean(hit) + 1e-30)

  * put crossings near ck_rise + center in group a, the others in group b
  let place = offset - center + ui/2
  let place = place - per*floor(place/per)
  let in_a = place lt ui
  let in_b = 1 - in_a
  let rising = hit*(x1 gt vhalf)
  let falling = hit*(x1 le vhalf)

  * even UI less odd UI, from the mean places of each polarity and bit n-2
  * The select stacks remember the bit two UIs back, so only crossings with the same one are compared.
  foreach edges rising falling
    let classes = 0
    foreach level 0 1
      let member = $edges*(1 - abs(past - $level))
      let count_a = mean(member*in_a)*length(in_a)
      let count_b = mean(member*in_b)*length(in_b)
      if count_a gt 0.5
        if count_b gt 0.5
          let place_a = mean(member*in_a*place)*length(in_a)/count_a
          let place_b = mean(member*in_b*place)*length(in_b)/count_b
          let difference = abs(2*(place_b - place_a - ui))*1e12
          if difference gt even_odd_ui_ps
            let even_odd_ui_ps = difference
          end
          let classes = classes + 1
        end
      end
    end
    if classes lt 1
      let even_odd_measured = 0
    end
  end
end

* print the figure only when every group had crossings
if even_odd_measured eq 1
  print even_odd_ui_ps
else
  echo "$bench: error: a stream lacks crossings in some group, even_odd_ui_ps not measured"
end
.endc
