comparator resolves half a percent of I_REF either way

.param i_ref = {0.29m*iref_skew}
.param near = 0.005
.param far = 0.25

vdd vdd 0 {vdd}

* replica current at the four strobes
* It is 25% high, 0.5% low, 25% low and 0.5% high, each set 160 ns before its
* strobe as the FSM does, so that each near case follows the opposite decision.
ireplica replica 0 pwl(0 {i_ref*(1+far)} 205n {i_ref*(1+far)} 206n {i_ref*(1-near)}
+ 405n {i_ref*(1-near)} 406n {i_ref*(1-far)} 605n {i_ref*(1-far)} 606n {i_ref*(1+near)})
iref iref 0 {i_ref}

vstrobe strobe_drive 0 pulse(0 {vdd} 180n 30p 30p 20n 200n)
rstrobe strobe_drive strobe 200

xcomparator replica iref strobe decision vdd 0 comparator

* load
xload_p load decision vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_n load decision 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
save decision strobe vdd
tran 0.5n 800n
meas tran supply find v(vdd) at=1n
let middle = supply/2
meas tran near_low find v(decision) at=570n
meas tran near_high find v(decision) at=799n
let resolves_high = near_high gt 0.9*supply
let resolves_low = near_low lt 0.1*supply
echo "resolves_high = $&resolves_high"
echo "resolves_low = $&resolves_low"

* decision delay
* It is measured only when both near cases resolved, within the strobe that
* made each decision, so that a failing comparator prints no delay at all.
if resolves_high and resolves_low
  meas tran strobe_low when v(strobe)=middle rise=2
  meas tran decided_low when v(decision)=middle fall=1 from=380n to=400n
  meas tran strobe_high when v(strobe)=middle rise=4
  meas tran decided_high when v(decision)=middle rise=1 from=780n to=800n
  let delay = 1e9*(decided_low - strobe_low)
  if 1e9*(decided_high - strobe_high) gt delay
    let delay = 1e9*(decided_high - strobe_high)
  end
  echo "decision_delay_ns = $&delay"
else
  echo "no decision delay, the comparator did not resolve both ways"
end
.endc

.end
