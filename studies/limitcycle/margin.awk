# Gain and phase margin of a loop gain, as torab loop-figures measures them

function fail(message) {
    print FILENAME ": " message > "/dev/stderr"
    failed = 1
    exit 1
}
function decibel(re, im) { return 10 * log(re * re + im * im) / log(10) }
function degree(re, im) { return atan2(im, re) * 45 / atan2(1, 1) }

# read and unwrap
{
    if (NF != 3 || $1 + 0 <= 0) fail("unparsed line " FNR ": " $0)
    n++
    hz[n] = $1 + 0
    gain[n] = decibel($2, $3)
    phase = degree($2, $3)
    if (n == 1 && $2 <= 0) fail("positive feedback at " $1 " Hz")
    if (n > 1) {
        if (hz[n] <= hz[n - 1]) fail("frequency does not rise at line " FNR)
        while (phase - phases[n - 1] > 180) phase -= 360
        while (phase - phases[n - 1] < -180) phase += 360
    }
    phases[n] = phase
}

END {
    if (failed) exit 1
    if (n < 2) { print FILENAME ": fewer than two points" > "/dev/stderr"; exit 1 }

    # find downward crossings of 0 dB
    worst = 1e9
    for (i = 2; i <= n; i++)
        if (gain[i - 1] >= 0 && gain[i] < 0) {
            k = gain[i - 1] / (gain[i - 1] - gain[i])
            crossing = exp(log(hz[i - 1]) + k * (log(hz[i]) - log(hz[i - 1])))
            margin = 180 + phases[i - 1] + k * (phases[i] - phases[i - 1])
            if (margin > 180) margin -= 360
            crossings++
            if (crossings == 1) unity = crossing
            if (margin < worst) worst = margin
        }
    if (!crossings) { print FILENAME ": no downward 0 dB crossing" > "/dev/stderr"; exit 1 }

    # find first fall through -180 degrees above unity gain
    for (i = 2; i <= n; i++)
        if (hz[i] > unity && phases[i - 1] > -180 && phases[i] <= -180) {
            k = (phases[i - 1] + 180) / (phases[i - 1] - phases[i])
            gm = sprintf("%.2f", -(gain[i - 1] + k * (gain[i] - gain[i - 1])))
            f180 = sprintf("%.3f", exp(log(hz[i - 1]) + k * (log(hz[i]) - log(hz[i - 1]))) / 1e6)
            break
        }
    if (gm == "") { gm = "none"; f180 = "-" }
    printf "%.3f %.1f %d %s %s\n", unity / 1e6, worst, crossings, gm, f180
}
