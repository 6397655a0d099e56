import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.startup_search import final_code, rest_drift_mv, search_bits  # noqa: E402
from measure.waves import MeasureError, read_table  # noqa: E402
from channel_runs import environment, report, run  # noqa: E402
from icarus import compile_bench  # noqa: E402

LOGIC = ["benches/logic/search_cosim.sv", "rtl/cal_search.sv"]
RAMP = 10e-6
RELEASE = 40e-6
START = 41e-6
START_WIDTH = 0.5e-6
STRIP = 40e-12
# the first decision comes 1286 clocks after the start, each later one 1283 clocks after the one before,
# and done 600 clocks after the last
FIRST_DECISION = 128.6e-6
NEXT_DECISION = 128.3e-6
LAST_FALL = 60e-6
MARGIN = 1e-6
# d_cosim hands each output of the logic to ngspice this long after the logic's clock edge. Longer than
# the largest step, it lets each output be scheduled ahead of the time that ngspice has reached. With the
# default 1 ns and a 10 ns largest step, an output that fell inside a step cut that step back, and the run
# stopped with a time step too small at hold_en's first rise.
LATENCY = 20e-9
SAVED = ["v(xchan.xhold.held1)", "v(xchan.xhold.held2)", "v(xchan.xhold.tail)", "v(aux_out)", "v(cmp_out)",
         "v(csp_out)", "v(xchan.sample1)", "v(xchan.sample2)", "v(xchan.compare)", "v(trim0_on)", "v(trim1_on)",
         "v(trim2_on)", "v(trim3_on)", "v(compare_on)", "v(done_on)"]


def stop_time(bits):
    return START + FIRST_DECISION + (bits - 1) * NEXT_DECISION + (LAST_FALL if bits == 4 else 0.0) + MARGIN


def deck(image, bits, step):
    return f"""
* logic, its clock inside
.model search_logic d_cosim simulation="ivlng" sim_args=["{image}"] delay={LATENCY:.6g}
alogic [rst_n_d start_d cmp_d] [done_d trim3_d trim2_d trim1_d trim0_d hold_d compare_d base_d fire_d] search_logic

xchan avdd 0 dvdd ibias in cal_in csp_out aux_out trim0 trim1 trim2 trim3
+ hold_en cmp_en cmp_out busy channel

* the held nodes have no dc path but off devices, so the operating point needs shunts and a guess
.option rshunt=1e12
.nodeset v(xchan.xhold.held1)=0.8 v(xchan.xhold.held2)=0.8

* supplies and bias rise together from zero
vavdd avdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})
vdvdd dvdd 0 pwl(0 0 {RAMP:.6g} {{vdd_dig}})
* 10 uA with 1 Mohm in parallel, written as 10 V behind 1 Mohm
vbias bias_src 0 pwl(0 0 {RAMP:.6g} 10)
rbias bias_src ibias 1meg

* strip
rstrip in det 20
cstrip det 0 {STRIP:.6g}

* reset release and start pulse for the logic, cmp_out read at dvdd/2
vreset reset_src 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 1e-9:.6g} {{vdd_dig}})
vstart start_src 0 pwl(0 0 {START:.6g} 0 {START + 1e-9:.6g} {{vdd_dig}} {START + START_WIDTH:.6g} {{vdd_dig}}
+ {START + START_WIDTH + 1e-9:.6g} 0)
areads [reset_src start_src cmp_out] [rst_n_d start_d cmp_d] reads
.model reads adc_bridge in_low={{vdd_dig/2}} in_high={{vdd_dig/2}}

* digital inputs at dvdd levels through 100 ohm with 1 ns edges
adrives [trim3_d trim2_d trim1_d trim0_d hold_d compare_d done_d]
+ [trim3_on trim2_on trim1_on trim0_on hold_on compare_on done_on] drives
.model drives dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n
btrim0 trim0_src 0 v=v(trim0_on)*v(dvdd)
btrim1 trim1_src 0 v=v(trim1_on)*v(dvdd)
btrim2 trim2_src 0 v=v(trim2_on)*v(dvdd)
btrim3 trim3_src 0 v=v(trim3_on)*v(dvdd)
bhold hold_src 0 v=v(hold_on)*v(dvdd)
bcompare compare_src 0 v=v(compare_on)*v(dvdd)
rtrim0 trim0_src trim0 100
rtrim1 trim1_src trim1 100
rtrim2 trim2_src trim2 100
rtrim3 trim3_src trim3 100
rhold hold_src hold_en 100
rcompare compare_src cmp_en 100

* pulser: 1 V while cal_base is high and 2 V more while cal_fire is, 25 ns up, 50 us down, through 50 ohm
apulser [base_d fire_d] [base_on fire_on] pulser_edges
.model pulser_edges dac_bridge out_low=0 out_high=1 t_rise=25n t_fall=50u
bpulser pulser 0 v=v(base_on)+2*v(fire_on)
rcal pulser cal_in 50

* loads
cload_csp csp_out 0 1p
cload_aux aux_out 0 1p
cload_cmp cmp_out 0 10f
cload_busy busy 0 10f

.option method=gear reltol=1e-4
.control
save {' '.join(SAVED)}
tran 2n {stop_time(bits):.6g} 0 {step:.6g}
set wr_singlescale
set wr_vecnames
wrdata search.txt {' '.join(SAVED)}
.endc
"""


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bits", type=int, default=4, choices=range(1, 5), help="decisions to run to")
    # with 10 ns the run stopped with a time step too small at hold_en's first fall, with 50 ns in the supply ramp
    parser.add_argument("--largest-step", type=float, default=5e-9, help="largest time step in seconds")
    arguments = parser.parse_args(argv)
    if not 0 < arguments.largest_step < LATENCY:
        parser.error(f"the largest step must lie between 0 and the logic's latency, {LATENCY:.6g} s")

    folder = environment("SIGNOFF_DIR")
    avdd = float(environment("SIGNOFF_VDD"))
    dvdd = float(environment("SIGNOFF_VDD_DIG"))
    image = compile_bench(os.path.join(folder, "search_cosim.vvp"), LOGIC, "search_cosim", model=False)
    output = run("startup_search", deck(image, arguments.bits, arguments.largest_step), "startup search")
    table = read_table(os.path.join(folder, "search.txt"))

    report("rest_drift_mv", rest_drift_mv(table, START))
    for bit in search_bits(table, output, avdd, dvdd, START, arguments.bits):
        prefix = f"b{bit.pop('bit')}_"
        for name, value in bit.items():
            report(prefix + name, value)
    if arguments.bits == 4:
        report("code", final_code(table, output))
    report("largest_step_ns", 1e9 * arguments.largest_step)
    report("points", len(table["time"]))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError) as error:
        print(f"startup_search: {error}", file=sys.stderr)
        sys.exit(1)
