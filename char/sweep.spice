pengm characterisation of nfet_g5v0d10v5 and pfet_g5v0d10v5
* bin/pengm char puts the corner's _mm models below this title and runs the deck
* in a folder of its own, where the raw data are written

* the kit's mult only scales its mismatch term, so mult=1e12 holds a device at
* the nominal model while the pairs below draw their mismatch in the same load
.option seed=1

* bias from each device's source, pfet voltages as magnitudes
vmaster master 0 0
vsbn sn 0 0
vdsn dn sn 1.65
egn gn sn master 0 1
vsbp 0 sp 0
vdsp sp dp 1.65
egp sp gp master 0 1

* a device with its own gate offset and a drain current sense of 1 V/A
.subckt nstage d g s out width=10 length=1
voff gate g dc 0 ac 1
vsense d drain 0
hsense out 0 vsense 1
xm drain gate s 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} mult=1e12
.ends nstage

.subckt pstage d g s out width=10 length=1
voff g gate dc 0 ac 1
vsense drain d 0
hsense out 0 vsense 1
xm drain gate s 0 sky130_fd_pr__pfet_g5v0d10v5 w={width} l={length} mult=1e12
.ends pstage

* one device of each finger width and length, named xn<width>_<length> in nm;
* the 10 um devices first and the narrow ones after the pairs, so that the
* pairs draw the same mismatch samples as when the deck held 10 um devices alone
xn10000_500 dn gn sn on10000_500 nstage width=10 length=0.5
xn10000_600 dn gn sn on10000_600 nstage width=10 length=0.6
xn10000_800 dn gn sn on10000_800 nstage width=10 length=0.8
xn10000_1000 dn gn sn on10000_1000 nstage width=10 length=1
xn10000_1500 dn gn sn on10000_1500 nstage width=10 length=1.5
xn10000_2000 dn gn sn on10000_2000 nstage width=10 length=2
xn10000_3000 dn gn sn on10000_3000 nstage width=10 length=3
xn10000_4000 dn gn sn on10000_4000 nstage width=10 length=4
xn10000_6000 dn gn sn on10000_6000 nstage width=10 length=6
xn10000_8000 dn gn sn on10000_8000 nstage width=10 length=8

xp10000_500 dp gp sp op10000_500 pstage width=10 length=0.5
xp10000_600 dp gp sp op10000_600 pstage width=10 length=0.6
xp10000_800 dp gp sp op10000_800 pstage width=10 length=0.8
xp10000_1000 dp gp sp op10000_1000 pstage width=10 length=1
xp10000_1500 dp gp sp op10000_1500 pstage width=10 length=1.5
xp10000_2000 dp gp sp op10000_2000 pstage width=10 length=2
xp10000_3000 dp gp sp op10000_3000 pstage width=10 length=3
xp10000_4000 dp gp sp op10000_4000 pstage width=10 length=4
xp10000_6000 dp gp sp op10000_6000 pstage width=10 length=6
xp10000_8000 dp gp sp op10000_8000 pstage width=10 length=8

* forty mismatch pairs of each device, 10/1 um, ten to a block
.subckt npairs d g s
xa1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb1 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa2 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb2 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa3 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb3 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa4 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb4 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa5 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb5 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa6 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb6 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa7 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb7 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa8 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb8 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa9 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb9 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xa10 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
xb10 d g s 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
.ends npairs

.subckt ppairs d g s
xa1 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb1 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa2 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb2 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa3 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb3 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa4 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb4 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa5 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb5 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa6 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb6 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa7 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb7 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa8 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb8 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa9 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb9 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xa10 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
xb10 d g s 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends ppairs

xnpairs1 dn gn sn npairs
xnpairs2 dn gn sn npairs
xnpairs3 dn gn sn npairs
xnpairs4 dn gn sn npairs
xppairs1 dp gp sp ppairs
xppairs2 dp gp sp ppairs
xppairs3 dp gp sp ppairs
xppairs4 dp gp sp ppairs

* the narrow devices
xn420_500 dn gn sn on420_500 nstage width=0.42 length=0.5
xn420_600 dn gn sn on420_600 nstage width=0.42 length=0.6
xn420_800 dn gn sn on420_800 nstage width=0.42 length=0.8
xn420_1000 dn gn sn on420_1000 nstage width=0.42 length=1
xn420_1500 dn gn sn on420_1500 nstage width=0.42 length=1.5
xn420_2000 dn gn sn on420_2000 nstage width=0.42 length=2
xn420_3000 dn gn sn on420_3000 nstage width=0.42 length=3
xn420_4000 dn gn sn on420_4000 nstage width=0.42 length=4
xn420_6000 dn gn sn on420_6000 nstage width=0.42 length=6
xn420_8000 dn gn sn on420_8000 nstage width=0.42 length=8

xn1000_500 dn gn sn on1000_500 nstage width=1 length=0.5
xn1000_600 dn gn sn on1000_600 nstage width=1 length=0.6
xn1000_800 dn gn sn on1000_800 nstage width=1 length=0.8
xn1000_1000 dn gn sn on1000_1000 nstage width=1 length=1
xn1000_1500 dn gn sn on1000_1500 nstage width=1 length=1.5
xn1000_2000 dn gn sn on1000_2000 nstage width=1 length=2
xn1000_3000 dn gn sn on1000_3000 nstage width=1 length=3
xn1000_4000 dn gn sn on1000_4000 nstage width=1 length=4
xn1000_6000 dn gn sn on1000_6000 nstage width=1 length=6
xn1000_8000 dn gn sn on1000_8000 nstage width=1 length=8

xp420_500 dp gp sp op420_500 pstage width=0.42 length=0.5
xp420_600 dp gp sp op420_600 pstage width=0.42 length=0.6
xp420_800 dp gp sp op420_800 pstage width=0.42 length=0.8
xp420_1000 dp gp sp op420_1000 pstage width=0.42 length=1
xp420_1500 dp gp sp op420_1500 pstage width=0.42 length=1.5
xp420_2000 dp gp sp op420_2000 pstage width=0.42 length=2
xp420_3000 dp gp sp op420_3000 pstage width=0.42 length=3
xp420_4000 dp gp sp op420_4000 pstage width=0.42 length=4
xp420_6000 dp gp sp op420_6000 pstage width=0.42 length=6
xp420_8000 dp gp sp op420_8000 pstage width=0.42 length=8

xp1000_500 dp gp sp op1000_500 pstage width=1 length=0.5
xp1000_600 dp gp sp op1000_600 pstage width=1 length=0.6
xp1000_800 dp gp sp op1000_800 pstage width=1 length=0.8
xp1000_1000 dp gp sp op1000_1000 pstage width=1 length=1
xp1000_1500 dp gp sp op1000_1500 pstage width=1 length=1.5
xp1000_2000 dp gp sp op1000_2000 pstage width=1 length=2
xp1000_3000 dp gp sp op1000_3000 pstage width=1 length=3
xp1000_4000 dp gp sp op1000_4000 pstage width=1 length=4
xp1000_6000 dp gp sp op1000_6000 pstage width=1 length=6
xp1000_8000 dp gp sp op1000_8000 pstage width=1 length=8

* xhigh_po at two widths and two lengths, 0.1 V across, substrate at the low end
vres rtop 0 0.1
xr1 r1 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=10 mult=1e12
xr2 r2 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=20 mult=1e12
xr3 r3 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=10 mult=1e12
xr4 r4 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=20 mult=1e12
vr1 rtop r1 0
vr2 rtop r2 0
vr3 rtop r3 0
vr4 rtop r4 0

* cap_mim_m3_1 of 10 and 20 um sides, driven at 1 MHz
vc1 c1 0 dc 0 ac 1
vc2 c2 0 dc 0 ac 1
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1e12
xc2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set sweep_widths = ( 420 1000 10000 )
set sweep_lengths = ( 500 600 800 1000 1500 2000 3000 4000 6000 8000 )

save v(master) onoise_spectrum i(vr1) i(vr2) i(vr3) i(vr4) i(vc1) i(vc2)
save @m.xna.msky130_fd_pr__nfet_g5v0d10v5[vth] @m.xnb.msky130_fd_pr__nfet_g5v0d10v5[vth]
save @m.xpa.msky130_fd_pr__pfet_g5v0d10v5[vth] @m.xpb.msky130_fd_pr__pfet_g5v0d10v5[vth]
foreach width $sweep_widths
  foreach length $sweep_lengths
    foreach column id gm gds cgg vth
      save @m.xn{$width}_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[{$column}]
      save @m.xp{$width}_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[{$column}]
    end
  end
end

* device sweeps: one file per device, temperature and supply, which holds a
* block for each source-bulk voltage, width and length after a line that names them
set appendwrite
foreach celsius -40 27 125
  option temp=$celsius
  foreach vdd 3.0 3.3 3.6
    let vds = $vdd / 2
    alter vdsn dc = $&vds
    alter vdsp dc = $&vds
    foreach vsb 0 0.5 1.0 1.5 2.0 2.5
      alter vsbn dc = $vsb
      alter vsbp dc = $vsb
      dc vmaster 0 $vdd 0.01
      foreach width $sweep_widths
        foreach length $sweep_lengths
          let id = @m.xn{$width}_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
          let gm = @m.xn{$width}_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[gm]
          let gds = @m.xn{$width}_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[gds]
          let cgg = @m.xn{$width}_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[cgg]
          let vth = @m.xn{$width}_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[vth]
          echo "sweep $vsb $width $length" >> nfet_{$celsius}_{$vdd}.dat
          wrdata nfet_{$celsius}_{$vdd}.dat id gm gds cgg vth
          let id = @m.xp{$width}_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[id]
          let gm = @m.xp{$width}_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[gm]
          let gds = @m.xp{$width}_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[gds]
          let cgg = @m.xp{$width}_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[cgg]
          let vth = @m.xp{$width}_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[vth]
          echo "sweep $vsb $width $length" >> pfet_{$celsius}_{$vdd}.dat
          wrdata pfet_{$celsius}_{$vdd}.dat id gm gds cgg vth
        end
      end
      destroy all
    end
  end
end
unset appendwrite

* drain-current noise at 3.3 V and zero source-bulk voltage; the gate is set
* where gm/ID last falls through each target, above 10 pA, where the tables
* also start, because lower currents are numerical noise
let floor = 1e-11
alter vdsn dc = 1.65
alter vdsp dc = 1.65
alter vsbn dc = 0
alter vsbp dc = 0
foreach celsius -40 27 125
  option temp=$celsius
  dc vmaster 0 3.3 0.01
  set sweep = $curplot
  let step = vector(length(v(master)))
  foreach length $sweep_lengths
    let id = abs(@m.xn10000_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[id])
    let gmid = (@m.xn10000_{$length}.xm.msky130_fd_pr__nfet_g5v0d10v5[gm] / id) * (id gt floor)
    foreach target 2 3 5 10 15 16 20 25
      let above = (gmid gt $target) * step
      let last = vecmax(above)
      if last > 0 & last < vecmax(step)
        set last = "$&last"
        let next = last + 1
        set next = "$&next"
        let fraction = ($target - gmid[$last]) / (gmid[$next] - gmid[$last])
        let gate = v(master)[$last] + fraction * (v(master)[$next] - v(master)[$last])
        let current = id[$last] + fraction * (id[$next] - id[$last])
        set gate = "$&gate"
        set current = "$&current"
        alter v.xn10000_{$length}.voff dc = $gate
        noise v(on10000_{$length}) v.xn10000_{$length}.voff dec 1 10k 10meg
        set total = $curplot
        setplot previous
        let low = onoise_spectrum[0] * onoise_spectrum[0]
        let high = onoise_spectrum[3] * onoise_spectrum[3]
        echo "nfet $celsius $length $target $gate $current $&low $&high" >> noise.dat
        alter v.xn10000_{$length}.voff dc = 0
        destroy $curplot $total
        setplot $sweep
      end
    end
  end
  foreach length $sweep_lengths
    let id = abs(@m.xp10000_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[id])
    let gmid = (@m.xp10000_{$length}.xm.msky130_fd_pr__pfet_g5v0d10v5[gm] / id) * (id gt floor)
    foreach target 2 3 5 10 15 16 20 25
      let above = (gmid gt $target) * step
      let last = vecmax(above)
      if last > 0 & last < vecmax(step)
        set last = "$&last"
        let next = last + 1
        set next = "$&next"
        let fraction = ($target - gmid[$last]) / (gmid[$next] - gmid[$last])
        let gate = v(master)[$last] + fraction * (v(master)[$next] - v(master)[$last])
        let current = id[$last] + fraction * (id[$next] - id[$last])
        set gate = "$&gate"
        set current = "$&current"
        alter v.xp10000_{$length}.voff dc = $gate
        noise v(op10000_{$length}) v.xp10000_{$length}.voff dec 1 10k 10meg
        set total = $curplot
        setplot previous
        let low = onoise_spectrum[0] * onoise_spectrum[0]
        let high = onoise_spectrum[3] * onoise_spectrum[3]
        echo "pfet $celsius $length $target $gate $current $&low $&high" >> noise.dat
        alter v.xp10000_{$length}.voff dc = 0
        destroy $curplot $total
        setplot $sweep
      end
    end
  end
  destroy all
end

* resistors by op and capacitors by ac, at every temperature
foreach celsius -40 27 125
  option temp=$celsius
  op
  echo "resistor $celsius $&i(vr1) $&i(vr2) $&i(vr3) $&i(vr4)" >> passive.dat
  ac lin 1 1meg 1meg
  let cap1 = -imag(i(vc1)) / (2 * pi * 1e6)
  let cap2 = -imag(i(vc2)) / (2 * pi * 1e6)
  echo "capacitor $celsius $&cap1 $&cap2" >> passive.dat
  destroy all
end

* threshold difference of every pair at 27 C, vgs 1.2 V, vds 1.65 V
option temp=27
alter vmaster dc = 1.2
op
foreach block 1 2 3 4
  foreach pair 1 2 3 4 5 6 7 8 9 10
    let nfet = @m.xnpairs{$block}.xa{$pair}.msky130_fd_pr__nfet_g5v0d10v5[vth] - @m.xnpairs{$block}.xb{$pair}.msky130_fd_pr__nfet_g5v0d10v5[vth]
    let pfet = @m.xppairs{$block}.xa{$pair}.msky130_fd_pr__pfet_g5v0d10v5[vth] - @m.xppairs{$block}.xb{$pair}.msky130_fd_pr__pfet_g5v0d10v5[vth]
    echo "$block $pair $&nfet $&pfet" >> mismatch.dat
  end
end
echo "pengm: sweep complete"
.endc
.end
