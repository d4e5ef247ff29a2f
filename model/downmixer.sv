// Real-number model of the Greenband Downmixer, one sample per rising clock edge.
// The RF pin voltage drives an odd cubic transconductor whose third-order term has a part
// in quadrature with the linear one (AM-PM), and the switching pair
// steers both the DC switch current and the small-signal RF current by table curves
// of the differential gate voltage. Three unity-gain first-order IF poles and the
// load transimpedance turn the pair's differential current into the IF output.
// The signal's swing at the drains reaches the AC-coupled gates through the
// switches' gate-drain capacitance and is steered back against itself. The RF
// common mode that the signal raises at the drains and the gates also reaches the
// IF through the pair, which two ratios of the RF conversion carry.

module downmixer #(
    parameter int TABLE_SIZE = 4096
) (
    input  logic clock,
    input  logic reset,

    // Source samples
    input  real  rf_emf,
    input  real  lo_emf,

    // Block parameters
    input  real  pin_ratio,
    input  real  transconductance,
    input  real  a3_in_phase,
    input  real  a3_quadrature,
    input  real  quadrature_frequency,
    input  real  gate_ratio,
    input  real  switch_current,
    input  real  transimpedance,
    input  real  drain_resistance,
    input  real  drain_pole,
    input  real  gate_coupling,
    input  real  gate_transconductance,
    input  real  drain_common_mode,
    input  real  gate_common_mode,
    input  real  switching_load,
    input  real  sample_rate,
    input  real  pole1,
    input  real  pole2,
    input  real  pole3,

    // Commutation table on a uniform grid of gate voltage
    input  real  table_first,
    input  real  table_step,
    input  int   table_length,
    input  logic table_write,
    input  int   table_index,
    input  real  table_steering,
    input  real  table_incremental,
    output int   table_capacity,

    output real  pin,
    output real  if_out
);

    localparam real PI = 3.14159265358979323846;

    real steering_table    [TABLE_SIZE];
    real incremental_table [TABLE_SIZE];

    assign table_capacity = TABLE_SIZE;

    always_ff @(posedge clock) begin
        if (table_write && table_index >= 0 && table_index < TABLE_SIZE) begin
            steering_table[table_index]    <= table_steering;
            incremental_table[table_index] <= table_incremental;
        end
    end

    // Transconductor. The quadrature part is a central difference of the cube, which leads
    // the cube one sample back by exactly 90 degrees at every frequency, so the linear and
    // in-phase terms take that sample too. It is scaled to unity at quadrature_frequency.
    real pin_now, pin_last, pin_before;
    real quadrature_scale;
    real quadrature;
    real rf_current;
    always_comb begin
        pin_now          = pin_ratio * rf_emf;
        quadrature_scale = 1.0 / (2.0 * $sin(2.0 * PI * quadrature_frequency / sample_rate));
        quadrature       = quadrature_scale * (pin_now * pin_now * pin_now
                                               - pin_before * pin_before * pin_before);
        rf_current       = transconductance * (pin_last + a3_in_phase * pin_last * pin_last * pin_last
                                               + a3_quadrature * quadrature);
    end

    // Switching pair
    real gate;
    real position;
    real fraction;
    int  index;
    real steering;
    real incremental;
    real signal_current;
    real pair_current;
    real drain_section;
    real drain_voltage;
    always_comb begin
        gate     = gate_ratio * lo_emf;
        position = (gate - table_first) / table_step;
        if (position <= 0.0) begin
            index    = 0;
            fraction = 0.0;
        end else if (position >= real'(table_length - 1)) begin
            index    = table_length - 2;
            fraction = 1.0;
        end else begin
            index    = $rtoi(position);
            fraction = position - real'(index);
        end
        steering    = steering_table[index]
                    + fraction * (steering_table[index + 1] - steering_table[index]);
        incremental = incremental_table[index]
                    + fraction * (incremental_table[index + 1] - incremental_table[index]);
        // The pair's current lowers the drain that it flows from, hence the sign. Only the
        // signal is fed back, because the LO's own swing at the drains is already part of
        // the gate voltage that gate_ratio holds.
        drain_voltage  = -drain_resistance * drain_section;
        signal_current = rf_current * incremental * drain_common_mode * gate_common_mode
                       + gate_transconductance * gate_coupling * drain_voltage;
        // The switches join the drains at each crossing, which lowers the signal's IF load. The
        // LO's own harmonic sees the load with the gates held, which the poles carry.
        pair_current   = switch_current * steering + switching_load * signal_current;
    end

    // Drain pole of the signal
    real drain_warp, drain_gain, drain_feedback;
    real signal_previous;
    real drain_section_next;
    always_comb begin
        drain_warp         = $tan(PI * drain_pole / sample_rate);
        drain_gain         = drain_warp / (1.0 + drain_warp);
        drain_feedback     = (1.0 - drain_warp) / (1.0 + drain_warp);
        drain_section_next = drain_gain * (signal_current + signal_previous) + drain_feedback * drain_section;
    end

    // IF poles. Each pole is prewarped, so that the section's -3 dB frequency is the
    // pole frequency itself and not the bilinear transform's lower one.
    real warp1, warp2, warp3;
    real gain1, gain2, gain3;
    real feedback1, feedback2, feedback3;
    always_comb begin
        warp1 = $tan(PI * pole1 / sample_rate);
        warp2 = $tan(PI * pole2 / sample_rate);
        warp3 = $tan(PI * pole3 / sample_rate);
        gain1 = warp1 / (1.0 + warp1);
        gain2 = warp2 / (1.0 + warp2);
        gain3 = warp3 / (1.0 + warp3);
        feedback1 = (1.0 - warp1) / (1.0 + warp1);
        feedback2 = (1.0 - warp2) / (1.0 + warp2);
        feedback3 = (1.0 - warp3) / (1.0 + warp3);
    end

    real pair_previous;
    real section1, section2, section3;
    real section1_next, section2_next, section3_next;
    always_comb begin
        section1_next = gain1 * (pair_current + pair_previous) + feedback1 * section1;
        section2_next = gain2 * (section1_next + section1) + feedback2 * section2;
        section3_next = gain3 * (section2_next + section2) + feedback3 * section3;
    end

    always_ff @(posedge clock) begin
        if (reset) begin
            pin_last        <= 0.0;
            pin_before      <= 0.0;
            signal_previous <= 0.0;
            drain_section   <= 0.0;
            pair_previous   <= 0.0;
            section1        <= 0.0;
            section2        <= 0.0;
            section3        <= 0.0;
            pin             <= 0.0;
            if_out          <= 0.0;
        end else begin
            pin_last        <= pin_now;
            pin_before      <= pin_last;
            signal_previous <= signal_current;
            drain_section   <= drain_section_next;
            pair_previous   <= pair_current;
            section1        <= section1_next;
            section2        <= section2_next;
            section3        <= section3_next;
            pin             <= pin_now;
            if_out          <= transimpedance * section3_next;
        end
    end

endmodule
