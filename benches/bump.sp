* bump: the smallest bump on a powered supply that fires the clamp, both domains at 3.6 V
.include ../cells/norquad.spice
.include isolbox.spice
.option method=gear reltol=1e-4
.param bump1=0 bump2=0 edge=1n

xdut vdd1 0 vdd2 0 norquad

* Both supplies at 3.6 V, each behind 2 ohm as in the ramp rows and 1 nH of package. The
* bump is a trapezoid in series with its supply's source: 0 to full over the edge from
* 100 ns, flat for 100 ns, and down over the same edge.
v1 src1 0 3.6
vbump1 bump1 src1 pwl(0 0 100n 0 {100n + edge} {bump1} {200n + edge} {bump1} {200n + 2 * edge} 0)
r1 bump1 pkg1 2
l1 pkg1 vdd1 1n
v2 src2 0 3.6
vbump2 bump2 src2 pwl(0 0 100n 0 {100n + edge} {bump2} {200n + edge} {bump2} {200n + 2 * edge} 0)
r2 bump2 pkg2 2
l2 pkg2 vdd2 1n

.control
set num_threads=1
set supplies = ( vdd1 vdd2 )
set edges = ( 1e-9 5e-9 10e-9 )
set tags = ( "1ns" "5ns" "10ns" )
let t0 = 100e-9

* Bisection between a bump that must not fire and one that must, down to 35 mV (seven
* halvings of 4.5 V). Stages: 0 the low end, 1 the high end, 2 the middles, 3 the long run
* at the first firing bump. A search run stops 100 ns after its bump; the long run goes on
* for 10 us after it.
let low_end = 0.5
let high_end = 5
let resolution = 0.05

let side = 0
foreach supply $supplies
  let side = side + 1
  let k = 0
  foreach edge $edges
    let k = k + 1
    set tag = "$tags[$&k]"
    let lo = low_end
    let hi = high_end
    let stage = 0
    while stage < 4

      * trial bump and run length
      let trial = hi
      if stage = 0
        let trial = lo
      end
      if stage = 2
        let trial = (lo + hi) / 2
      end
      let bump_end = t0 + 2 * $edge + 100e-9
      let tstop = bump_end + 100e-9
      if stage = 3
        let tstop = bump_end + 10e-6
      end

      alterparam edge = $edge
      if side = 1
        alterparam bump1 = $&trial
        alterparam bump2 = 0
      else
        alterparam bump1 = 0
        alterparam bump2 = $&trial
      end
      reset
      * reset reloads the circuit, so the saves and model changes follow it
      save v(vdd1) v(vdd2) v(xdut.g1) v(xdut.g2) v(xdut.s11) v(xdut.s21) v(xdut.s12) v(xdut.s22)
      * isolbox solver knees (isolbox.spice)
      foreach dut xdut
        foreach knee $isolbox_knees
          altermod {$dut}.{$knee} fc=$isolbox_fc
        end
      end
      * No uic: the run starts from the powered operating point, VOR up and the gates low.
      * From 0 V the step onto 3.6 V would fire the clamp by itself.
      tran 1n $&tstop 0 5n

      * A pin past about 6 V drain-source drives the hv transistors' impact ionisation,
      * which can stall the solver. No model here has breakdown or snapback (BVDSS is 5.3 V
      * at least), so a run that ends early is a failure, never a figure.
      let tend = time[length(time) - 1]
      if tend < tstop - 1e-12
        echo "Error: the run with a $&trial V bump on $supply ($tag edge) stopped at $&tend s of $&tstop s"
        quit
      end

      * highest gate-source voltage of any BigFET at its own terminals
      let vgs = v(xdut.g1) - v(xdut.s11)
      let next = v(xdut.g1) - v(xdut.s21)
      let vgs = vgs + (next - vgs) * (next gt vgs)
      let next = v(xdut.g2) - v(xdut.s12)
      let vgs = vgs + (next - vgs) * (next gt vgs)
      let next = v(xdut.g2) - v(xdut.s22)
      let vgs = vgs + (next - vgs) * (next gt vgs)
      meas tran vgs_before max vgs from=0 to=$&t0
      if vgs_before > 0.2
        echo "Error: the gates stood at $&vgs_before V before the bump; the run did not start powered"
        quit
      end
      meas tran vgs_top max vgs from=$&t0 to=$&tend
      * fires_cross level
      let fired = vgs_top gt 1

      * the ends must bracket the first fire
      if stage = 0
        if fired
          echo "Error: a $&trial V bump on $supply ($tag edge) already fires the clamp; no lower end for the search"
          quit
        end
      end
      if stage = 1
        if fired = 0
          echo "Error: a $&trial V bump on $supply ($tag edge) does not fire the clamp; no upper end for the search"
          quit
        end
      end
      if stage = 2
        if fired
          let hi = trial
        else
          let lo = trial
        end
      end

      if stage = 3
        if fired = 0
          echo "Error: the $&trial V bump on $supply ($tag edge) did not fire the clamp again in the long run"
          quit
        end
        * highest pin voltage over its own ground (both grounds at 0 V). Past 5.3 V this is
        * not a voltage that silicon would show: the drain would break down first.
        let vpin = v(vdd1)
        let vpin = vpin + (v(vdd2) - vpin) * (v(vdd2) gt vpin)
        meas tran pin_top max vpin from=0 to=$&tend
        * let go: every gate below 1 V over the last 2 us. The release is the last time the
        * highest gate falls through 1 V, from the bump's start; a gate still at 1 V or more
        * at the end has not let go, and the release is then the whole run after the bump.
        let window = tend - 2e-6
        meas tran vgs_end max vgs from=$&window to=$&tend
        let letgo = vgs_end lt 1
        let release = tend - t0
        let vgs_last = vgs[length(vgs) - 1]
        if vgs_last < 1
          meas tran t_release when vgs=1 fall=last
          let release = t_release - t0
        end
        let {$supply}_{$tag}_fire_v = trial
        let {$supply}_{$tag}_pin_v = pin_top
        let {$supply}_{$tag}_letgo = letgo
        let {$supply}_{$tag}_release_ns = release * 1e9
        print {$supply}_{$tag}_fire_v {$supply}_{$tag}_pin_v {$supply}_{$tag}_letgo {$supply}_{$tag}_release_ns
      end

      * next stage
      if stage < 2
        let stage = stage + 1
      else
        if stage = 3
          let stage = 4
        else
          if hi - lo < resolution
            let stage = 3
          end
        end
      end
    end
  end
end
.endc
.end
