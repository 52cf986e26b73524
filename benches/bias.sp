nonslew bias: output currents and their change with VDD, into the buffer's own mirror inputs

.include benches/lib/interface.sp

* SUPPLY
Vsupply VDD 0 dc {vdd} ac 1

* REFERENCES
* the bench reference with its shunt, and a bare 100 nA source
Xref VDD IREF_BENCH bench_iref
Iideal VDD IREF_IDEAL 100n

* DEVICES
Xbench VDD 0 IREF_BENCH 0 IBT_BENCH IB2_BENCH IBW_BENCH IBPK_BENCH nonslew_bias
Xideal VDD 0 IREF_IDEAL 0 IBT_IDEAL IB2_IDEAL IBW_IDEAL IBPK_IDEAL nonslew_bias

* LOADS
* each output into the diode units that take it inside the buffer, behind an ammeter
.subckt bias_loads VDD IBT IB2 IBW IBPK
Vibt VDD IBT_A 0
XTD0 IBT IBT IBT_A VDD sg13_lv_pmos w=2u l=4u
XTD1 IBT IBT IBT_A VDD sg13_lv_pmos w=2u l=4u
Vib2 VDD IB2_A 0
XP2D IB2 IB2 IB2_A VDD sg13_lv_pmos w=2u l=2u
Vibw VDD IBW_A 0
XWD0 IBW IBW IBW_A VDD sg13_lv_pmos w=1u l=2u
XWD1 IBW IBW IBW_A VDD sg13_lv_pmos w=1u l=2u
XWD2 IBW IBW IBW_A VDD sg13_lv_pmos w=1u l=2u
XWD3 IBW IBW IBW_A VDD sg13_lv_pmos w=1u l=2u
XWD4 IBW IBW IBW_A VDD sg13_lv_pmos w=1u l=2u
Vibpk VDD IBPK_A 0
XKD0 IBPK IBPK IBPK_A VDD sg13_lv_pmos w=1u l=2u
XKD1 IBPK IBPK IBPK_A VDD sg13_lv_pmos w=1u l=2u
XKD2 IBPK IBPK IBPK_A VDD sg13_lv_pmos w=1u l=2u
XKD3 IBPK IBPK IBPK_A VDD sg13_lv_pmos w=1u l=2u
XKD4 IBPK IBPK IBPK_A VDD sg13_lv_pmos w=1u l=2u
.ends bias_loads
Xload_bench VDD IBT_BENCH IB2_BENCH IBW_BENCH IBPK_BENCH bias_loads
Xload_ideal VDD IBT_IDEAL IB2_IDEAL IBW_IDEAL IBPK_IDEAL bias_loads

.control
op
let target = 50n
let bench_ibt_na = i(v.xload_bench.vibt) * 1e9
let bench_ib2_na = i(v.xload_bench.vib2) * 1e9
let bench_ibw_na = i(v.xload_bench.vibw) * 1e9
let bench_ibpk_na = i(v.xload_bench.vibpk) * 1e9
let ideal_ibt_na = i(v.xload_ideal.vibt) * 1e9
let ideal_ib2_na = i(v.xload_ideal.vib2) * 1e9
let ideal_ibw_na = i(v.xload_ideal.vibw) * 1e9
let ideal_ibpk_na = i(v.xload_ideal.vibpk) * 1e9
print bench_ibt_na bench_ib2_na bench_ibw_na bench_ibpk_na
print ideal_ibt_na ideal_ib2_na ideal_ibw_na ideal_ibpk_na
* worst distance from 50 nA over both references
let high = 0
let low = 1e6
foreach output bench_ibt_na bench_ib2_na bench_ibw_na bench_ibpk_na ideal_ibt_na ideal_ib2_na ideal_ibw_na ideal_ibpk_na
  let high = (high + $output + abs(high - $output)) / 2
  let low = (low + $output - abs(low - $output)) / 2
end
let output_error_pct = (high - low + abs(high + low - 100)) * 100 / 50 / 2
print output_error_pct

* SUPPLY SENSITIVITY
* current change per volt of VDD with the bench reference, whose 1 pF to VDD
* injects into the diode
ac dec 20 1k 10meg
let ibt_na_per_v = mag(i(v.xload_bench.vibt)) * 1e9
let ib2_na_per_v = mag(i(v.xload_bench.vib2)) * 1e9
let ibw_na_per_v = mag(i(v.xload_bench.vibw)) * 1e9
let ibpk_na_per_v = mag(i(v.xload_bench.vibpk)) * 1e9
meas ac ibt_1mhz_na_per_v find ibt_na_per_v at=1meg
meas ac ib2_1mhz_na_per_v find ib2_na_per_v at=1meg
meas ac ibw_1mhz_na_per_v find ibw_na_per_v at=1meg
meas ac ibpk_1mhz_na_per_v find ibpk_na_per_v at=1meg

* worst over outputs and frequencies, and where it falls
let worst = ibt_na_per_v
foreach output ibt_na_per_v ib2_na_per_v ibw_na_per_v ibpk_na_per_v
  let worst = (worst + $output + abs(worst - $output)) / 2
end
let bias_supply_na_per_v = vecmax(worst)
let point = 0
let found = -1
while point < length(worst)
  if worst[point] >= bias_supply_na_per_v
    let found = point
  end
  let point = point + 1
end
let bias_supply_khz = real(frequency[found]) / 1e3
print bias_supply_na_per_v bias_supply_khz
.endc
.end
