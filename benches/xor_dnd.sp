* obthr12 XOR block through DATA-NULL-DATA, matched with Icarus
* ==============================================================================
* xor_dnd.sp   routed XOR block through the four dual-rail codes
* ==============================================================================
* The sources and the expected code of each phase come from
* build/xor_dnd/phases.sp, which tcl/bench/phases.tcl writes from
* tests/cases/xor_dnd.vec and an Icarus run of block/xor_dr.v. Phase k
* starts at k*tphase with a ramp of tramp on the input that moves, and
* z_0 and z_1 are sampled at its end.
*
* A phase lasts 8 ns. The slowest output event is z_1 going to NULL at
* ss (1.6 V, 100 C), 2.7 ns after the last input leaves (signoff run with
* the g22x2 of step 5), so each sample is taken at about three times the
* slowest latency.

.param tphase = 8n
.param tramp  = 0.1n
.csparam tphase = {tphase}
.csparam tramp  = {tramp}

.include $ROOT/build/xor_dnd/phases.sp

vsupply vdd 0 {vdd}

xdut i1_0 i1_1 i2_0 i2_1 z_0 z_1 vdd 0 xor_dr

* Each output drives input a of a g22x1, whose b is held low.
xload_z_0 z_0 0 0 0 vdd vdd load_z_0 g22x1
xload_z_1 z_1 0 0 0 vdd vdd load_z_1 g22x1

* wrong_codes counts the phases whose sampled code, each output read
* against half the supply, differs from Icarus's. worst_level is the
* largest distance of a sample from the nearer rail, as a share of the
* supply. Where a sample differs from the phase before, the latency from
* the middle of the input ramp to the output's crossing of half the supply
* is measured, and the worst rise and fall are printed as data_ps and
* null_ps.
*
* Steps are limited to 200 ps, because the outputs are flat for most of
* each phase. Limited to 10 ps the run takes five times as long, and its
* latencies differed by up to 4 % (30 ps of data_ps at tt), while the
* codes were the same and the worst level stayed below 1e-6 at both.

.control
set num_threads=1
let stop = phases * tphase
tran 10p $&stop 0 200p

let supply = v(vdd)[0]
let half = supply / 2
let wrong = 0
let worst = 0
let data_worst = 0
let null_worst = 0
let last_z_0 = 0
let last_z_1 = 0

let k = 0
while k < phases
    let sample = (k + 1) * tphase
    let start = k * tphase
    let middle = start + tramp / 2
    meas tran z_0_p$&k find v(z_0) at=$&sample
    meas tran z_1_p$&k find v(z_1) at=$&sample
    let code_z_0 = z_0_p$&k gt half
    let code_z_1 = z_1_p$&k gt half
    let wrong_z_0 = code_z_0 ne expect_z_0_p$&k
    let wrong_z_1 = code_z_1 ne expect_z_1_p$&k
    let wrong = wrong + (wrong_z_0 or wrong_z_1)

    let level = z_0_p$&k / supply
    if code_z_0
        let level = 1 - level
    end
    if level gt worst
        let worst = level
    end
    let level = z_1_p$&k / supply
    if code_z_1
        let level = 1 - level
    end
    if level gt worst
        let worst = level
    end

    if code_z_0 ne last_z_0
        meas tran latency_z_0_p$&k trig at=$&middle targ v(z_0) val=$&half td=$&start cross=1
        let latency = 1e12 * latency_z_0_p$&k
        if code_z_0
            let data_worst = latency gt data_worst ? latency : data_worst
        else
            let null_worst = latency gt null_worst ? latency : null_worst
        end
    end
    if code_z_1 ne last_z_1
        meas tran latency_z_1_p$&k trig at=$&middle targ v(z_1) val=$&half td=$&start cross=1
        let latency = 1e12 * latency_z_1_p$&k
        if code_z_1
            let data_worst = latency gt data_worst ? latency : data_worst
        else
            let null_worst = latency gt null_worst ? latency : null_worst
        end
    end
    let last_z_0 = code_z_0
    let last_z_1 = code_z_1
    let k = k + 1
end

echo "wrong_codes = $&wrong"
echo "worst_level = $&worst"
echo "data_ps = $&data_worst"
echo "null_ps = $&null_worst"
.endc

.end
