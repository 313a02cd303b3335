* Even and odd UI measurement test

* Crossings sit at 100 ps + d after each UI boundary of a 3 GBd grid that starts at ck_rise = 0.
* Pattern 110 repeats, so rising and falling edges fall on both boundaries of the ck period.
.param vdd=1.8 ui={2n/6} ramp=30p
.param base=100p

* edge time of a pattern, given the four offsets a rise, a fall, b rise, b fall
.subckt pattern out dar=0 daf=0 dbr=0 dbf=0
vp out 0 pwl(0 0
+ {base+dar-ramp/2} 0 {base+dar+ramp/2} {vdd}
+ {2*ui+base+daf-ramp/2} {vdd} {2*ui+base+daf+ramp/2} 0
+ {3*ui+base+dbr-ramp/2} 0 {3*ui+base+dbr+ramp/2} {vdd}
+ {5*ui+base+dbf-ramp/2} {vdd} {5*ui+base+dbf+ramp/2} 0
+ {6*ui} 0) r=0
.ends pattern

* Pattern 111101101010 with edges 7 ps late on rises and 13 ps late on falls after a 1 two bits back,
* as the select stacks of the final mux give, and odd edges a further odd ps late. Its classes are
* unbalanced, so a plain mean over all crossings reads about 17 ps with odd = 0.
.subckt history out odd=0
vp out 0 pwl(0 0
+ {107p-ramp/2} 0 {107p+ramp/2} {vdd}
+ {4*ui+113p-ramp/2} {vdd} {4*ui+113p+ramp/2} 0
+ {5*ui+107p+odd-ramp/2} 0 {5*ui+107p+odd+ramp/2} {vdd}
+ {7*ui+113p+odd-ramp/2} {vdd} {7*ui+113p+odd+ramp/2} 0
+ {8*ui+107p-ramp/2} 0 {8*ui+107p+ramp/2} {vdd}
+ {9*ui+100p+odd-ramp/2} {vdd} {9*ui+100p+odd+ramp/2} 0
+ {10*ui+107p-ramp/2} 0 {10*ui+107p+ramp/2} {vdd}
+ {11*ui+100p+odd-ramp/2} {vdd} {11*ui+100p+odd+ramp/2} 0
+ {12*ui} 0) r=0
.ends history

* Pattern 0010100101 has rising edges after a 0 and after a 1 two bits back on both halves of the ck
* period. Its odd rising edges can be moved apart, late0 after a 0 and late1 after a 1.
.subckt history2 out late0=0 late1=0
vp out 0 pwl(0 {vdd}
+ {base-ramp/2} {vdd} {base+ramp/2} 0
+ {2*ui+base-ramp/2} 0 {2*ui+base+ramp/2} {vdd}
+ {3*ui+base-ramp/2} {vdd} {3*ui+base+ramp/2} 0
+ {4*ui+base-ramp/2} 0 {4*ui+base+ramp/2} {vdd}
+ {5*ui+base-ramp/2} {vdd} {5*ui+base+ramp/2} 0
+ {7*ui+base+late0-ramp/2} 0 {7*ui+base+late0+ramp/2} {vdd}
+ {8*ui+base-ramp/2} {vdd} {8*ui+base+ramp/2} 0
+ {9*ui+base+late1-ramp/2} 0 {9*ui+base+late1+ramp/2} {vdd}
+ {10*ui} {vdd}) r=0
.ends history2

x1 s1 pattern dbr=3p
x2 s2 pattern daf=4p
x3 s3 pattern
x7 s7 pattern dbr=2p dbf=2p
x8 s8 history
x9 s9 history odd=3p
x10 s10 history2 late1=3p
x11 s11 history2 late0=4p
* s6 is read against a grid moved onto its crossings
x6 s6 pattern dar=2p dbr=-2p
* flat
v4 s4 0 0
* pattern 1100 has every edge on a group a boundary
v5 s5 0 pwl(0 0 {base-ramp/2} 0 {base+ramp/2} {vdd} {2*ui+base-ramp/2} {vdd} {2*ui+base+ramp/2} 0 {4*ui} 0) r=0

.control
set num_threads=1
set bench = even_odd_test
let failures = 0
echo "even_odd_test: transient of the synthetic streams"
tran 5p 24n
linearize
let per = 2e-9/3
let ui = per/2
let ck_rise = 0
let vhalf = 0.9
let count = length(time)
let last = count - 1
let before = count - 2
let step = time[1] - time[0]
let t0 = time[0,$&before]
let warm = t0 gt 2e-9
.endc
.control
set even_odd = ( s1 )
echo "even_odd_test: case 1, rising edges of group b 3 ps late"
.endc
.include benches/even_odd.inc
.control
let want = 6
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s2 )
echo "even_odd_test: case 2, falling edges of group a 4 ps late"
.endc
.include benches/even_odd.inc
.control
let want = 8
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s3 )
echo "even_odd_test: case 3, matched edges"
.endc
.include benches/even_odd.inc
.control
let want = 0
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s7 )
echo "even_odd_test: case 4, group b 2 ps late on both polarities"
.endc
.include benches/even_odd.inc
.control
let want = 4
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s6 )
let ck_rise = 100e-12
echo "even_odd_test: case 5, crossings that wrap around the UI"
.endc
.include benches/even_odd.inc
.control
let ck_rise = 0
let want = 8
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s1 s2 )
echo "even_odd_test: case 6, worst of two streams, larger second"
.endc
.include benches/even_odd.inc
.control
let want = 8
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s2 s1 )
echo "even_odd_test: case 7, worst of two streams, larger first"
.endc
.include benches/even_odd.inc
.control
let want = 8
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s8 )
echo "even_odd_test: case 8, delay set by bit n-2, no even and odd error"
.endc
.include benches/even_odd.inc
.control
let want = 0
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s9 )
echo "even_odd_test: case 9, delay set by bit n-2, odd edges 3 ps late"
.endc
.include benches/even_odd.inc
.control
let want = 6
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s10 )
echo "even_odd_test: case 10, odd rises after a 1 two bits back 3 ps late"
.endc
.include benches/even_odd.inc
.control
let want = 6
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s11 )
echo "even_odd_test: case 11, odd rises after a 0 two bits back 4 ps late"
.endc
.include benches/even_odd.inc
.control
let want = 8
if even_odd_measured eq 0
  echo "even_odd_test: FAIL, no figure"
  let failures = failures + 1
else
  if abs(even_odd_ui_ps - want) gt 0.3
    echo "even_odd_test: FAIL, want $&want ps"
    let failures = failures + 1
  end
end
.endc
.control
set even_odd = ( s4 )
echo "even_odd_test: case 12, flat stream"
.endc
.include benches/even_odd.inc
.control
if even_odd_measured eq 1
  echo "even_odd_test: FAIL, a figure was printed"
  let failures = failures + 1
end
.endc
.control
set even_odd = ( s5 )
echo "even_odd_test: case 13, crossings in group a only"
.endc
.include benches/even_odd.inc
.control
if even_odd_measured eq 1
  echo "even_odd_test: FAIL, a figure was printed"
  let failures = failures + 1
end
.endc
.control
set even_odd = ( s1 s4 )
echo "even_odd_test: case 14, good stream then flat stream"
.endc
.include benches/even_odd.inc
.control
if even_odd_measured eq 1
  echo "even_odd_test: FAIL, a figure was printed"
  let failures = failures + 1
end
.endc
.control
if failures eq 0
  echo "even_odd_test: every case passed"
  quit 0
end
echo "even_odd_test: $&failures cases failed"
quit 1
.endc

.end
