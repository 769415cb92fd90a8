`timescale 1ns / 1ps

// Logic of the clamod PLL: registers, sequencer, monitor, lock detector, MASH
// and LMS. ref_clk runs the registers, sequencer, monitor reads and lock
// detector, div_clk the MASH and LMS, dtc_clk the DTC code register in the
// MASH and mon_clk the monitor's Gray counter, and each crossing is described
// where it is made.

// The icode table's reset is the blocks bench's table at tt, filled from Kvco at
// each band's lock point (3 in every band). The reach register's reset is the
// smallest end-band reach from vhold, in counts, that the oscillator bench found
// over the corners and crossings (3.04 at ss, 1.71 V, -40 C).
module clamod_logic #(
    parameter logic [63:0] ICODE_RESET = {16{4'd2}},
    parameter logic [7:0]  REACH_RESET = 8'd6
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        div_clk,
    input  logic        dtc_clk,
    input  logic        mon_clk,
    input  logic        early,
    input  logic        track_end,
    output logic        bias_en,
    output logic        hold,
    output logic [3:0]  band,
    output logic [3:0]  icode,
    output logic [4:0]  bleed,
    output logic [3:0]  p,
    output logic [7:0]  code,
    output logic        locked,
    output logic        irq
);

    // Resets are asserted at once and released on the domain's own clock. The
    // MASH reset also follows mash_run, so the MASH holds p = nint - 16 and
    // code 0 until ACQUIRE.
    logic       mash_run;
    logic       mash_reset_in;
    logic [1:0] ref_reset_chain;
    logic [1:0] div_reset_chain;
    logic [1:0] mash_reset_chain;
    logic [1:0] mon_reset_chain;
    logic       ref_rst_n;

    assign mash_reset_in = rst_n && mash_run;
    assign ref_rst_n     = ref_reset_chain[1];

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            ref_reset_chain <= 2'b00;
        else
            ref_reset_chain <= {ref_reset_chain[0], 1'b1};
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            div_reset_chain <= 2'b00;
        else
            div_reset_chain <= {div_reset_chain[0], 1'b1};
    end

    always_ff @(posedge div_clk or negedge mash_reset_in) begin
        if (!mash_reset_in)
            mash_reset_chain <= 2'b00;
        else
            mash_reset_chain <= {mash_reset_chain[0], 1'b1};
    end

    always_ff @(posedge mon_clk or negedge rst_n) begin
        if (!rst_n)
            mon_reset_chain <= 2'b00;
        else
            mon_reset_chain <= {mon_reset_chain[0], 1'b1};
    end

    // Registers
    logic        enable;
    logic        band_override;
    logic [3:0]  band_value;
    logic        lms_enable;
    logic        gain_override;
    logic [15:0] override_gain;
    logic [20:0] nf;
    logic        nf_write;
    logic [7:0]  reach;

    logic [2:0]  state;
    logic        tracking;
    logic        lock_lost;
    logic        band_fail;
    logic        cal_fail;
    logic        monitor_error;
    logic [15:0] window_count;
    logic [15:0] window_target;
    logic [15:0] sign_balance;

    logic [15:0] snapshot_gain;
    logic [4:0]  snapshot_bleed;
    logic        snapshot_ack;
    logic        snapshot_request;

    clamod_regs #(
        .ICODE_RESET (ICODE_RESET),
        .REACH_RESET (REACH_RESET)
    ) u_regs (
        .ref_clk          (ref_clk),
        .rst_n            (ref_rst_n),
        .psel             (psel),
        .penable          (penable),
        .pwrite           (pwrite),
        .paddr            (paddr),
        .pwdata           (pwdata),
        .prdata           (prdata),
        .pready           (pready),
        .pslverr          (pslverr),
        .enable           (enable),
        .band_override    (band_override),
        .band_value       (band_value),
        .lms_enable       (lms_enable),
        .gain_override    (gain_override),
        .override_gain    (override_gain),
        .nf               (nf),
        .nf_write         (nf_write),
        .reach            (reach),
        .icode            (icode),
        .irq              (irq),
        .state            (state),
        .band             (band),
        .locked           (locked),
        .lock_lost        (lock_lost),
        .band_fail        (band_fail),
        .cal_fail         (cal_fail),
        .monitor_error    (monitor_error),
        .track_end        (track_end),
        .window_count     (window_count),
        .window_target    (window_target),
        .sign_balance     (sign_balance),
        .snapshot_gain    (snapshot_gain),
        .snapshot_bleed   (snapshot_bleed),
        .snapshot_ack     (snapshot_ack),
        .snapshot_request (snapshot_request)
    );

    // Sequencer
    logic [11:0] mon_count;

    clamod_seq u_seq (
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .enable        (enable),
        .band_override (band_override),
        .band_value    (band_value),
        .nf            (nf),
        .nf_write      (nf_write),
        .reach         (reach),
        .mon_count     (mon_count),
        .locked        (locked),
        .state         (state),
        .band          (band),
        .bias_en       (bias_en),
        .hold          (hold),
        .mash_run      (mash_run),
        .tracking      (tracking),
        .band_fail     (band_fail)
    );

    // Monitor and lock detector
    logic        read_done;
    logic [11:0] read_count;

    clamod_monitor u_monitor (
        .mon_clk       (mon_clk),
        .mon_rst_n     (mon_reset_chain[1]),
        .ref_clk       (ref_clk),
        .rst_n         (ref_rst_n),
        .early         (early),
        .clear         (!tracking),
        .nf            (nf),
        .mon_count     (mon_count),
        .read_done     (read_done),
        .read_count    (read_count),
        .window_count  (window_count),
        .window_target (window_target),
        .sign_balance  (sign_balance),
        .error         (monitor_error)
    );

    clamod_lock u_lock (
        .ref_clk    (ref_clk),
        .rst_n      (ref_rst_n),
        .clear      (!tracking),
        .nf         (nf),
        .read_done  (read_done),
        .read_count (read_count),
        .locked     (locked),
        .lock_lost  (lock_lost)
    );

    // MASH and LMS
    logic [15:0] gain;
    logic [16:0] residue;
    logic        lms_run;
    logic        monitor_read;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            lms_run      <= 1'b0;
            monitor_read <= 1'b0;
        end else begin
            lms_run      <= tracking && lms_enable;
            monitor_read <= monitor_read ^ read_done;
        end
    end

    // The MASH takes the gain a div_clk cycle late from a register of its own,
    // so that the override select stays out of its multiply.
    logic [15:0] mash_gain;

    always_ff @(posedge div_clk or negedge div_reset_chain[1]) begin
        if (!div_reset_chain[1])
            mash_gain <= 16'd80 << 8;
        else
            mash_gain <= gain;
    end

    // nint and frac reach the MASH without synchronisers. An accepted N.F write
    // restarts from BIAS, which stops the MASH at once, and it runs again only
    // from ACQUIRE, so its words never move while it runs.
    clamod_mash u_mash (
        .div_clk (div_clk),
        .dtc_clk (dtc_clk),
        .rst_n   (mash_reset_chain[1]),
        .nint    (nf[20:16]),
        .frac    (nf[15:0]),
        .gain    (mash_gain),
        .p       (p),
        .code    (code),
        .residue (residue)
    );

    clamod_lms u_lms (
        .div_clk          (div_clk),
        .rst_n            (div_reset_chain[1]),
        .early            (early),
        .residue          (residue),
        .run              (lms_run),
        .override         (gain_override),
        .override_gain    (override_gain),
        .snapshot_request (snapshot_request),
        .monitor_read     (monitor_read),
        .gain             (gain),
        .bleed            (bleed),
        .cal_fail         (cal_fail),
        .snapshot_gain    (snapshot_gain),
        .snapshot_bleed   (snapshot_bleed),
        .snapshot_ack     (snapshot_ack)
    );

endmodule
