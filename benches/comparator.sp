comparator wakes from mission mode and resolves half a percent of I_REF either way

.include common/reference.inc
.param i_ref = {reference_nominal*iref_skew}
.param i_replica = {2*i_ref}
.param near = 0.005
.param far = 0.25
.param first = 1

vdd vdd 0 {vdd}

* wake from mission mode
* replica_on rises at 1 ns and the first strobe comes 160 ns later, one
* settling window, though the FSM first waits 16 cycles more. Later strobes
* follow every 200 ns, as in the search.
vreplica_on replica_on_drive 0 pwl(0 0 1n 0 1.03n {vdd})
rreplica_on replica_on_drive replica_on 200
vstrobe strobe_drive 0 pulse(0 {vdd} 161n 30p 30p 20n 200n)
rstrobe strobe_drive strobe 200

* replica current at the four strobes
* The replica starts with replica_on, while the tester's reference is already
* on, so the wake is a full differential step. Each later case is set at the
* FSM's decide edge, 160 ns before its strobe. The cases are near, near, far and
* near, alternating in sign from the sign of first. Q_rep carries twice I_REF
* into the replica's halved R_C.
ireplica replica 0 pwl(0 0 1n 0 2n {i_replica*(1+first*near)} 201n {i_replica*(1+first*near)}
+ 202n {i_replica*(1-first*near)} 401n {i_replica*(1-first*near)} 402n {i_replica*(1+first*far)}
+ 601n {i_replica*(1+first*far)} 602n {i_replica*(1-first*near)})
iref iref 0 {i_ref}

xcomparator replica iref strobe replica_on decision vdd 0 comparator

* load
xload_p load decision vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
set high_ok = 1
set low_ok = 1
set delay = 0

* one run for each sign of the first case
foreach first 1 -1
  alterparam first = $first
  reset
  save decision strobe vdd
  tran 0.5n 810n
  meas tran supply find v(vdd) at=1n
  let middle = supply/2
  let high_ok = $high_ok
  let low_ok = $low_ok
  let delay = $delay

  * The decision is read 39 ns after each strobe, just before the FSM samples it.
  foreach case 1 2 3 4
    let strobe_start = 161n + 200n*($case - 1)
    let sample = strobe_start + 39n
    meas tran level find v(decision) at=$&sample
    let even = floor($case/2)*2 eq $case
    let expected_high = $first*(1 - 2*even) gt 0
    if expected_high
      let resolved = level gt 0.9*supply
      if not resolved
        let high_ok = 0
      end
    else
      let resolved = level lt 0.1*supply
      if not resolved
        let low_ok = 0
      end
    end

    * decision delay of a resolved near case
    * The latch wakes cleared, so the first case flips it only for a high decision.
    let flips = ($case gt 1) or ($first gt 0)
    if resolved and ($case ne 3) and flips
      meas tran strobe_middle when v(strobe)=middle rise=$case
      meas tran decided when v(decision)=middle cross=1 from=$&strobe_start to=$&sample
      let case_delay = 1e9*(decided - strobe_middle)
      if case_delay gt delay
        let delay = case_delay
      end
    end
  end
  set high_ok = "$&high_ok"
  set low_ok = "$&low_ok"
  set delay = "$&delay"
  destroy all
end

echo "resolves_high = $high_ok"
echo "resolves_low = $low_ok"
let wake_resolves = $high_ok and $low_ok
echo "wake_resolves = $&wake_resolves"

* A failing comparator prints no delay at all.
if wake_resolves
  echo "decision_delay_ns = $delay"
else
  echo "no decision delay, the comparator did not resolve every case"
end
.endc

.end
