`include "disciplines.vams"
`include "constants.vams"

module isovane_ring(ref_delay, temp, sleep, inj_en, inj2_en,
                    band0, band1, band2, band3, band4,
                    fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9,
                    div_sel0, div_sel1, div_invert, div_align,
                    trim0, trim1, trim2, trim3, trim4,
                    ref_clk, early, pol, div_out, phase, detuning);
    input ref_delay, temp, sleep, inj_en, inj2_en;
    input band0, band1, band2, band3, band4;
    input fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9;
    input div_sel0, div_sel1, div_invert, div_align;
    input trim0, trim1, trim2, trim3, trim4;
    output ref_clk, early, pol, div_out, phase, detuning;
    electrical ref_delay, temp, sleep, inj_en, inj2_en;
    electrical band0, band1, band2, band3, band4;
    electrical fine0, fine1, fine2, fine3, fine4, fine5, fine6, fine7, fine8, fine9;
    electrical div_sel0, div_sel1, div_invert, div_align;
    electrical trim0, trim1, trim2, trim3, trim4;
    electrical ref_clk, early, pol, div_out, phase, detuning;
    electrical ring, held, count, awake_time;

    parameter real vdd = 1.8;
    parameter real fref = 100e6;

    // free-running frequency
    parameter real f_band0 = 1.05e9;
    parameter real band_slope = 0.06;
    parameter real fine_span = 0.27;
    parameter real temp_linear = 0;
    parameter real temp_square = 0;
    parameter real frequency_scale = 1;

    // injection: phase pull at each reference edge in ring cycles, a function of the phase that repeats
    // every half cycle, a sine at pull_steepness 0 and a sawtooth toward 1; single_share is the pull of
    // pulse 1 alone as a share of both
    parameter real pull_offset = 0;
    parameter real pull_sin1 = 0.06;
    parameter real pull_steepness = 0 from (-1:1);
    parameter real pull_shift = 0;
    parameter real single_share = 0.6;

    // detector: skew of the divided edge ahead of the detector clock at zero phase, at 27 C. The trim
    // adds load in units (weights of bits 0 to 4), not a binary code
    parameter real skew_offset = -80e-12;
    parameter real skew_trim_unit = 2.025e-12;
    parameter integer trim_weight0 = 1 from [1:inf);
    parameter integer trim_weight1 = 2 from [1:inf);
    parameter integer trim_weight2 = 4 from [1:inf);
    parameter integer trim_weight3 = 7 from [1:inf);
    parameter integer trim_weight4 = 14 from [1:inf);
    parameter real skew_slope = 0;
    parameter real skew_width = 0.5e-12;

    // wake: no ring until wake_delay after sleep falls, then the frequency ratio 1 + wake_step exp(-(t - wake_delay) / wake_tau),
    // times 1 + wake_offset exp(-(t - wake_release) / wake_offset_tau) once the fine DAC's bypass lets go
    parameter real wake_delay = 10e-9;
    parameter real wake_step = 0.3;
    parameter real wake_tau = 20e-9;
    parameter real wake_offset = 0;
    parameter real wake_release = 0 from [0:inf);
    parameter real wake_offset_tau = 2e-6 from (0:inf);

    // starting state, ring cycles
    parameter real phase_start = 0.2;
    parameter real count_start = 3;

    // sampled = 1 applies each pull at its reference edge; 0 spreads it evenly over the cycle
    parameter integer sampled = 0;
    parameter real edge_share = 0.02;
    parameter real hold_tau = 20e-12;
    parameter real divider_points = 0;

    // div_out's rising edge this long after the divided phase's zero, with edges set by divided_gain
    parameter real divided_delay = 0;
    parameter real divided_gain = 2 from (0:inf);

    // the time step is held to edge_step for edge_window after each reference edge (0 for no hold)
    parameter real edge_window = 0 from [0:inf);
    parameter real edge_step = 25e-12 from (0:inf);
    parameter real state_scale = 1e-9;

    real awake, band, fine, trim, ratio, invert, align, enable, celsius;
    real free_hz, awake_for, wake_ratio, ring_now, relative, at_edge, pull_angle, pull, target, jump, divided, skew;
    real cycle, cycle_part, kick, tracking, step, next_edge;

    analog begin
        awake = 1 - min(max(V(sleep) / vdd, 0), 1);
        band = (V(band0) + 2 * V(band1) + 4 * V(band2) + 8 * V(band3) + 16 * V(band4)) / vdd;
        fine = (V(fine0) + 2 * V(fine1) + 4 * V(fine2) + 8 * V(fine3) + 16 * V(fine4)
              + 32 * V(fine5) + 64 * V(fine6) + 128 * V(fine7) + 256 * V(fine8) + 512 * V(fine9)) / vdd;
        trim = (trim_weight0 * V(trim0) + trim_weight1 * V(trim1) + trim_weight2 * V(trim2)
              + trim_weight3 * V(trim3) + trim_weight4 * V(trim4)) / vdd;
        ratio = min(6 + min(max(V(div_sel0) / vdd, 0), 1) + 2 * min(max(V(div_sel1) / vdd, 0), 1), 8);
        invert = min(max(V(div_invert) / vdd, 0), 1);
        align = min(max(V(div_align) / vdd, 0), 1);
        enable = min(max(V(inj_en) / vdd, 0), 1)
               * (single_share + (1 - single_share) * min(max(V(inj2_en) / vdd, 0), 1));
        celsius = V(temp) - 27;

        // free-running frequency and its wake curve
        free_hz = frequency_scale * f_band0 * (1 + fine_span * fine / 1023) / (1 + band_slope * band)
                * (1 + temp_linear * celsius + temp_square * celsius * celsius);
        awake_for = V(awake_time) * 1e-6;
        wake_ratio = awake_for < wake_delay ? 0 : 1 + wake_step * exp(-(awake_for - wake_delay) / wake_tau);
        if (awake_for >= wake_release)
            wake_ratio = wake_ratio * (1 + wake_offset * exp(-(awake_for - wake_release) / wake_offset_tau));
        I(awake_time) <+ state_scale * ddt(V(awake_time))
                       - state_scale * (awake * 1e6 - (1 - awake) * V(awake_time) / 1e-9);

        // ring phase against a fixed grid, and against the (delayed) reference, ring cycles
        ring_now = V(ring) + phase_start;
        relative = ring_now + ratio * fref * V(ref_delay) * 1e-9;

        // reference edges: cycle counts them, and the pull's rate is a pulse of unit area over the first
        // edge_share of each; the phase is held from just before the edge
        cycle = fref * $abstime - 0.25 - fref * V(ref_delay) * 1e-9;
        cycle_part = cycle - floor(cycle);
        kick = cycle_part < edge_share ? 6 * fref / edge_share * (cycle_part / edge_share) * (1 - cycle_part / edge_share) : 0;
        tracking = (cycle_part > 1 - 3 * edge_share && cycle_part < 1 - edge_share) ? 1 : 0;
        step = 1;
        if (sampled) begin
            I(held) <+ state_scale * ddt(V(held)) - state_scale * tracking * (relative - V(held)) / hold_tau;
            at_edge = V(held);

            // the fine steps about each edge are taken only while a pulse can act, so a ring asleep costs
            // two points a cycle
            if (enable * awake > 0) begin
                if (cycle_part > 1 - 3 * edge_share || cycle_part < edge_share)
                    step = 0.05 * edge_share;
                else
                    step = max(1 - 3 * edge_share - cycle_part, 0.05 * edge_share);
            end
        end else begin
            I(held) <+ V(held);
            at_edge = relative;
            kick = fref;
        end
        pull_angle = 4 * `M_PI * (at_edge + pull_shift);
        if (abs(pull_steepness) < 1e-9)
            pull = pull_offset + pull_sin1 * sin(pull_angle);
        else
            pull = pull_offset + pull_sin1 * atan2(pull_steepness * sin(pull_angle), 1 + pull_steepness * cos(pull_angle))
                 / pull_steepness;

        // phase equation: free-running detuning less the injection's pull
        I(ring) <+ state_scale * ddt(V(ring))
                 - state_scale * (awake * (free_hz * wake_ratio - ratio * fref) - enable * pull * kick);

        // divider count: a restart puts the divided edge on the crossing nearest the reference edge.
        // The divided clock sees the count only modulo the ratio, so the jump is taken modulo the
        // ratio too. Unwrapped, a restart after a long free run relaxed over a thousand ring cycles
        // and its e^-10 residue left the count 0.05 ring cycle short.
        target = floor(relative - 0.5 * invert + 0.5);
        jump = target - V(count) - count_start;
        jump = jump - ratio * floor(jump / ratio + 0.5);
        I(count) <+ state_scale * ddt(V(count)) - state_scale * 10 * fref * align * jump;

        // the reference as the logic's clock; the time step lands on each of its edges
        V(ref_clk) <+ cycle_part < 0.5 ? vdd : 0;
        next_edge = cycle_part < 0.5 ? 0.5 - cycle_part : 1 - cycle_part;
        if (next_edge < 1e-6)
            next_edge = next_edge + 0.5;
        step = min(step, next_edge);
        if (divider_points > 0)
            step = min(step, 1 / divider_points);
        if (cycle_part < edge_window * fref)
            step = min(step, edge_step * fref);
        $bound_step(step / fref);

        // detector decision, pol (the raw tap at pulse 1) and the divided clock
        divided = relative - V(count) - count_start - 0.5 * invert;
        divided = divided - ratio * floor(divided / ratio + 0.5);
        skew = skew_offset + skew_trim_unit * trim + skew_slope * celsius;
        V(early) <+ awake * vdd * 0.5 * (1 + tanh((divided / (ratio * fref) + skew) / skew_width));
        V(pol) <+ awake * vdd * 0.5 * (1 + tanh(10 * cos(2 * `M_PI * relative)));
        V(div_out) <+ awake * vdd * 0.5 * (1 + tanh(divided_gain * sin(2 * `M_PI * (cycle + divided / ratio - fref * divided_delay))));
        V(phase) <+ ring_now;
        V(detuning) <+ 100 * (free_hz * wake_ratio / (ratio * fref) - 1);
    end
endmodule
