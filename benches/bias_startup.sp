Bias reference operating point, en-low current and start-up at five corners

* The bias subcircuit is read from build/bias.spice, relative to the directory ngspice
* runs in, so run the deck from the repository root after writing it:
*   python3 -c "from konbrik.blocks import Bias; print(Bias().spice())" > build/bias.spice
*   ngspice -b benches/bias_startup.sp

.control
set num_threads=1
setcs sourcepath = ( $sourcepath $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models )
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi

* Library and file names go through setcs variables because circbyline lowercases its lines.
setcs moslib = cornerMOSlv.lib
setcs reslib = cornerRES.lib
setcs cell = build/bias.spice
set names = ( tt slow_cold fast_hot slow_hot fast_cold )
set moscorners = ( mos_tt mos_ss mos_ff mos_ss mos_ff )
set rescorners = ( res_typ res_wcs res_bcs res_wcs res_bcs )
set temps = ( 27 -40 85 85 -40 )

foreach n 1 2 3 4 5
  set name = $names[$n]
  set celsius = $temps[$n]

  * BENCH
  * gmin is lowered so that the en-low figure holds the devices' leakage rather than gmin's.
  * Copy a runs with en high and b with en low. Copy c sees en rise at 2 us on a
  * settled supply and copy d sees the supply ramp from 0 to 1.2 V in 10 us with en tied high.
  circbyline bias startup $name
  circbyline .lib $moslib $moscorners[$n]
  circbyline .lib $reslib $rescorners[$n]
  circbyline .include $cell
  circbyline .temp $celsius
  circbyline .option gmin=1e-15 itl1=100 itl2=50 srcsteps=0
  circbyline Vdda vdda 0 1.2
  circbyline Xa vdda 0 vdda a1 a2 a3 bias
  circbyline Vla1 a1 0 0.7
  circbyline Vla2 a2 0 0.7
  circbyline Vla3 a3 0 0.7
  circbyline Vddb vddb 0 1.2
  circbyline Venb enb 0 0
  circbyline Xb vddb 0 enb b1 b2 b3 bias
  circbyline Vlb1 b1 0 0.7
  circbyline Vlb2 b2 0 0.7
  circbyline Vlb3 b3 0 0.7
  circbyline Vddc vddc 0 1.2
  circbyline Venc enc 0 pwl(0 0 2u 0 2.01u 1.2)
  circbyline Xc vddc 0 enc c1 c2 c3 bias
  circbyline Vlc1 c1 0 0.7
  circbyline Vlc2 c2 0 0.7
  circbyline Vlc3 c3 0 0.7
  circbyline Vddd vddd 0 pwl(0 0 10u 1.2)
  circbyline Xd vddd 0 vddd d1 d2 d3 bias
  circbyline Vld1 d1 0 0.7
  circbyline Vld2 d2 0 0.7
  circbyline Vld3 d3 0 0.7
  circbyline Iunit 0 runit 2.5u
  circbyline Xunit runit 0 0 rppd w=0.5u l=10u b=0
  circbyline .end

  * OPERATING POINT
  op
  let iref = @n.xa.xmn2.nsg13_lv_nmos[ids]
  let iout1 = i(vla1)
  let iout2 = i(vla2)
  let iout3 = i(vla3)
  let isupply = -i(vdda)
  let ioff = -i(vddb)
  let rref = (v(xa.ns) - v(xa.ne)) / iref
  let runit = v(runit) / 2.5u
  echo "iref_$name = $&iref"
  echo "iout1_$name = $&iout1"
  echo "iout2_$name = $&iout2"
  echo "iout3_$name = $&iout3"
  echo "isupply_$name = $&isupply"
  echo "ioff_$name = $&ioff"
  echo "rref_$name = $&rref"
  echo "runit_$name = $&runit"
  set target = $&iref

  * START-UP
  save @n.xc.xmn2.nsg13_lv_nmos[ids] @n.xd.xmn2.nsg13_lv_nmos[ids]
  tran 10n 40u 0 10n
  let errc = abs(@n.xc.xmn2.nsg13_lv_nmos[ids] / $target - 1)
  let errd = abs(@n.xd.xmn2.nsg13_lv_nmos[ids] / $target - 1)
  set offset = 2u
  foreach case c d
    * A run that never enters the band, or leaves it again, reports 1e9 rather than a time.
    let error = err{$case}
    let last = error[length(error) - 1]
    let crossing = 1e9
    if last < 0.1
      meas tran crossing when err{$case}=0.1 cross=last
    end
    let settle = crossing - $offset
    set offset = 0
    echo "startup_{$case}_$name = $&settle"
  end
  destroy all
  remcirc
end
.endc

.end
