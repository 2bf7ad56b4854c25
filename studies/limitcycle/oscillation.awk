# Oscillation figures of a power-up run

function fail(message) {
    print FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}

# find end of run
FNR == 1 && NR == 1 {
    if (NF != 7 || $1 != "time" || $2 != "v(out)" || $3 != "i(vdd)")
        fail("unexpected header: " $0)
    next
}
NR == FNR {
    if (NF != 7) fail("line " FNR " has " NF " columns")
    for (i = 1; i <= 7; i++)
        if ($i !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) fail("unparsed line " FNR ": " $0)
    end_time = $1
    next
}
FNR == 1 {
    if (ma1_rest <= 0 || ramp <= 0 || span_limit <= 0 || window <= 0)
        fail("ma1_rest, ramp, span_limit and window must be positive")
    start = end_time - window
    m3_rest = m3_finger_rest * m3_fingers
    next
}

# follow Ma1 after the ramp
$1 >= ramp - 1e-12 {
    share = $6 / ma1_rest
    if (after == 0 || share < least) least = share
    if (after > 0 && last_share < 0.1) starved_after += $1 - last_time
    if (share < 0.1) last_starved = $1
    after++
    last_time = $1; last_share = share
}

# gather window
$1 >= start - 1e-12 {
    t = $1; out = $2; idd = -$3; v2 = $4; va = $5; ma1 = $6; m3 = $7 * m3_fingers
    if (n == 0) {
        out_min = out_max = out; idd_min = idd_max = idd
        v2_min = v2_max = v2; va_min = va_max = va; m3_peak = m3
    } else {
        step = t - t_last
        span += step
        out_area += step * (out + out_last) / 2
        v2_area += step * (v2 + v2_last) / 2
        if (ma1_last < 0.1 * ma1_rest) starved += step
        if (m3_last > 2 * m3_rest) firing += step
        if (m3_last < 0.1 * m3_rest) idle += step
    }
    if (out < out_min) out_min = out
    if (out > out_max) out_max = out
    if (idd < idd_min) idd_min = idd
    if (idd > idd_max) idd_max = idd
    if (v2 < v2_min) v2_min = v2
    if (v2 > v2_max) v2_max = v2
    if (va < va_min) va_min = va
    if (va > va_max) va_max = va
    if (m3 > m3_peak) m3_peak = m3
    n++
    times[n] = t
    outs[n] = out
    t_last = t; out_last = out; v2_last = v2; ma1_last = ma1; m3_last = m3
}

END {
    if (failed) exit 1
    if ((end_time - run_end) ^ 2 > 1e-18) {
        print FILENAME ": the run ends at " end_time " s, not " run_end " s" > "/dev/stderr"
        exit 1
    }
    if (after < 100) {
        print FILENAME ": " after " points after the ramp" > "/dev/stderr"
        exit 1
    }
    if (n < 100 || span < 0.99 * window) {
        print FILENAME ": the window holds " n " points over " span " s" > "/dev/stderr"
        exit 1
    }

    # count rising crossings of the mean
    mean = out_area / span
    for (i = 2; i <= n; i++)
        if (outs[i - 1] < mean && outs[i] >= mean) {
            rising++
            cross[rising] = times[i - 1] + (mean - outs[i - 1]) * (times[i] - times[i - 1]) / (outs[i] - outs[i - 1])
        }

    printf "OUT min (V)|%.4f\n", out_min
    printf "OUT max (V)|%.4f\n", out_max
    printf "Supply current min (uA)|%.2f\n", idd_min * 1e6
    printf "Supply current max (uA)|%.2f\n", idd_max * 1e6
    printf "OUT span (mV)|%.3f\n", (out_max - out_min) * 1e3
    if (out_max - out_min <= span_limit) {
        printf "Oscillation|settled\n"
        printf "Period (us)|-\n"
    } else if (rising >= 3) {
        printf "Oscillation|%.3f MHz\n", (rising - 1) / (cross[rising] - cross[1]) / 1e6
        printf "Period (us)|%.4f\n", (cross[rising] - cross[1]) / (rising - 1) * 1e6
    } else {
        printf "Oscillation|none, OUT drifts\n"
        printf "Period (us)|-\n"
    }
    printf "Ma1 under 10 %% of rest (share of time)|%.3f\n", starved / span
    printf "Ma1 least after the ramp (share of rest)|%.3f\n", least
    printf "Ma1 under 10 %% of rest after the ramp (us)|%.2f\n", starved_after * 1e6
    if (last_starved == "")
        printf "Ma1 last under 10 %% of rest (us after the ramp)|never\n"
    else
        printf "Ma1 last under 10 %% of rest (us after the ramp)|%.2f\n", (last_starved - ramp) * 1e6
    printf "v2 min (V)|%.4f\n", v2_min
    printf "v2 max (V)|%.4f\n", v2_max
    printf "v2 mean (V)|%.4f\n", v2_area / span
    printf "va min (V)|%.4f\n", va_min
    printf "va max (V)|%.4f\n", va_max
    printf "M3 peak (uA)|%.1f\n", m3_peak * 1e6
    printf "M3 over twice its rest current (share of time)|%.3f\n", firing / span
    printf "M3 under 10 %% of rest (share of time)|%.3f\n", idle / span
}
