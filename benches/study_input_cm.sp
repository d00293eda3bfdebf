Op-amp 1 summing node and tail headroom against input common mode

* SUMMING NODE HALF-CIRCUIT
.param rfb = 210e3
.param rcross = 115.7e3
.param rin = 9.2e3
.param rlift = {(1.2 - 0.9) / ((0.9 - 0.7) / rfb + (0.9 - 0.7) / rcross)}

Vdd vdd 0 1.2
Vin in 0 0.9
Vout1 out1 0 0.7
Vout2 out2 0 0.7

R4 sum in {rin}
R1 sum out1 {rfb}
R2 sum out2 {rcross}
Rlift vdd sum {rlift}

* counted solves, as in the filter's benches
.option itl1=100 itl2=50 srcsteps=0

.control
set num_threads=1
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )

* SUMMING NODE SWEEP
dc Vin 0.85 0.95 0.05
let vsum = v(sum)
let rlift = @rlift[resistance]
set sumplot = $curplot

* NPN13G2 VBE AT 4 UA
* The library name goes through a setcs variable because ngspice lowercases
* circbyline lines and cornerHBT.lib would then not be found.
setcs hbtlib = cornerHBT.lib
set corners = ( hbt_wcs hbt_typ hbt_bcs )
set temps = ( -40 27 85 )
foreach n 1 2 3
  set corner = $corners[$n]
  set celsius = $temps[$n]
  circbyline npn13G2 vbe $corner
  circbyline .lib $hbtlib $corner
  circbyline .temp $celsius
  circbyline Vc c 0 0.70
  circbyline Vb b 0 0.90
  circbyline Vsub sub 0 0
  circbyline Ie e 0 4u
  circbyline XQ1 c b e sub npn13G2 Nx=4
  circbyline .option itl1=100 itl2=50 srcsteps=0
  circbyline .end
  op
  let vbe = v(b) - v(e)
  echo "vbe_$corner = $&vbe"
  if $n eq 1
    set vbewcs = $&vbe
  end
end

* SLOW_COLD HEADROOM
setplot $sumplot
let headroom = vsum - $vbewcs
let fraction = (vsum[2] - vsum[0]) / 0.1
echo "rlift = $&rlift"
let k = 0
foreach label 0p85 0p90 0p95
  let level = vsum[k]
  let margin = headroom[k]
  echo "vsum_$label = $&level"
  echo "headroom_$label = $&margin"
  let k = k + 1
end
echo "shift_fraction = $&fraction"
.endc

.end
