* ------------------------------------------------------------------------------
* comparator.sp   comparator decisions and swapped offset search
* ------------------------------------------------------------------------------

.include ../circuits/comparator.sp

.param vdiff = 0
.param swap  = 0

* ==============================================================================
* Surroundings
* ==============================================================================

Vdd   VDD   0     {vdd}

* TIA output, 1 kohm per side
Vcm   CM    0     {0.63*vdd}
Vdp   SP    CM    {vdiff/2}
Vdn   CM    SN    {vdiff/2}
Rsp   SP    INP   1k
Rsn   SN    INN   1k

* One strobe from 2 to 8 ns. SWAP starts settled and toggles at 9 ns, while Q
* holds, and Q is read at 10 ns. The latch needs over 2 ns near its trip point
* at ss_cold, so the high phase is kept at 6 ns.
Vclk  CLKS  0     pulse(0 {vdd} 2n 100p 100p 6n 20n)
Rclk  CLKS  CLK   100
Vswp  SWAPS 0     pulse({swap*vdd} {vdd-swap*vdd} 9n 100p 100p 1u 2u)
Rswp  SWAPS SWAP  100

Xdut  INP   INN   CLK   SWAP  Q     VDD   0     comparator
Cq    Q     0     10f

.control
set num_threads=1

* Every transient starts from an operating point with the input applied, so
* the low-pass is settled at the strobe.

* ==============================================================================
* Four decisions at +-10 mV
* ==============================================================================

set correct = 0
foreach sw 0 1
  foreach vd 0.01 -0.01
    alterparam swap = $sw
    alterparam vdiff = $vd
    reset
    tran 10p 10n 0 10p
    let qhigh = v(q)[length(v(q)) - 1] gt v(vdd)[0]/2
    let right = qhigh eq ((($vd gt 0) + $sw) eq 1)
    let total = $correct + right
    set correct = "$&total"
    destroy all
  end
end
echo "cmp_decisions_ok = $correct"

* ==============================================================================
* Offset search, 12 bisection steps over +-60 mV
* ==============================================================================

* Q high means the input is above the trip point at SWAP = 0 and below it at
* SWAP = 1.
foreach sw 0 1
  set low = -0.06
  set high = 0.06
  alterparam swap = $sw
  repeat 12
    let middle = ($low + $high)/2
    set middle = "$&middle"
    alterparam vdiff = $middle
    reset
    tran 10p 10n 0 10p
    let above = (v(q)[length(v(q)) - 1] gt v(vdd)[0]/2) ne $sw
    if above
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip = 500*($low + $high)
  if $sw eq 0
    set offset = "$&trip"
  else
    set swapped = "$&trip"
  end
end

let reverses = abs($offset + $swapped) lt 1
echo "cmp_offset_mv = $offset"
echo "cmp_offset_swapped_mv = $swapped"
echo "cmp_offset_reverses = $&reverses"
.endc

.end
