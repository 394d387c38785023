// ==================================================================================================
// model_read.sv: the timed model's read, write, wake and currents
// ==================================================================================================
// The model side of the model bench (benches/model.py), in Icarus Verilog. The pins move as in the
// transistor benches: CLK rise k at 20 + 20 k ns, inputs 10 ns before the rise that samples them.
// The reads of model/model_read.sp come first (word 63 holds 1111 and word 3 holds 0000: a 1
// after DOUT's reset 0 at rise 2, a 0 after a 1 at rise 3), then a write of 1010 to word 5 at rise 4,
// a read of word 6 (0101) at rise 5, PD high at rises 6 to 9, and the read of word 5 from the first
// edge that accepts one (rise 12), whose every bit differs from DOUT's before power-down, then an
// idle cycle at rise 13 (CKO runs only in READY, so the idle current is taken there).
// Parameters: the bench's generated defparam file, `included where MODEL_PARAMS names it.
`timescale 1ns/1ps

module model_read;
    logic       CLK = 1'b0, RST_N = 1'b1, CE = 1'b0, WE = 1'b0, PD = 1'b0;
    logic [5:0] A = '0;
    logic [3:0] DIN = '0;
    wire  [3:0] DOUT;
    wire        RDY;

    tomestore dut (.*);

`ifdef MODEL_PARAMS
    `include `MODEL_PARAMS
`endif

    localparam real PERIOD = 20.0;
    function automatic real rise(input int k);
        return 20.0 + k * PERIOD;
    endfunction

    initial begin
        #20.0;
        forever begin
            CLK = 1'b1;
            #(PERIOD / 2);
            CLK = 1'b0;
            #(PERIOD / 2);
        end
    end

    // inputs for rise k, 10 ns before it
    task automatic present(input int k, input logic ce, we, pd, input logic [5:0] a,
                           input logic [3:0] din);
        #(rise(k) - 10.0 - $realtime);
        CE = ce; WE = we; PD = pd; A = a; DIN = din;
    endtask

    // the last change of DOUT, and of word 5 in the array
    realtime dout_moved = 0.0, word_moved = 0.0;
    always @(DOUT) dout_moved = $realtime;
    always @(dut.u_core.mem[5]) word_moved = $realtime;

    // 10 ns after rise k: the time from the rise to DOUT's last change, and the bits not as wanted
    task automatic settle(input int k, input logic [3:0] want, output real delay, inout int wrong);
        #(rise(k) + 10.0 - $realtime);
        delay = dout_moved > rise(k) ? dout_moved - rise(k) : -1.0;
        for (int b = 0; b < 4; b++)
            if (DOUT[b] !== want[b])
                wrong++;
    endtask

    real t_read_1, t_read_0, t_read_6, t_wake, t_write, i_read, i_write, i_idle, i_pd;
    int  wrong = 0, wrong_1 = 0, wrong_0 = 0;

    // the supply current of a cycle of each mode, 5 ns after its CLK rise
    initial begin
        #(rise(2) + 5.0) i_read = dut.u_core.i_vdd_ua;
        #(rise(4) + 5.0 - $realtime) i_write = dut.u_core.i_vdd_ua;
        #(rise(8) + 5.0 - $realtime) i_pd = dut.u_core.i_vdd_ua;
        #(rise(13) + 5.0 - $realtime) i_idle = dut.u_core.i_vdd_ua;
    end

    initial begin
        #1.0 RST_N = 1'b0;                       // after the core's power-up contents
        dut.u_core.mem[63] = 4'b1111;
        dut.u_core.mem[3]  = 4'b0000;
        dut.u_core.mem[6]  = 4'b0101;
        #9.0 RST_N = 1'b1;                       // released 10 ns before rise 0 (E0)

        present(2, 1, 0, 0, 6'd63, 4'h0);
        settle(2, 4'b1111, t_read_1, wrong_1);
        present(3, 1, 0, 0, 6'd3, 4'h0);
        settle(3, 4'b0000, t_read_0, wrong_0);
        present(4, 1, 1, 0, 6'd5, 4'b1010);
        #(rise(4) + 10.0 - $realtime);
        t_write = word_moved > rise(4) ? word_moved - rise(4) : -1.0;
        present(5, 1, 0, 0, 6'd6, 4'h0);
        settle(5, 4'b0101, t_read_6, wrong);
        present(6, 0, 0, 1, 6'd0, 4'h0);         // PD high at rises 6 to 9
        present(10, 0, 0, 0, 6'd0, 4'h0);        // E0: PD sampled low
        present(12, 1, 0, 0, 6'd5, 4'h0);        // E1 (rise 11) raises RDY; the read at E2
        settle(12, 4'b1010, t_wake, wrong);
        t_wake += 2 * PERIOD;                    // from E0
        present(13, 0, 0, 0, 6'd0, 4'h0);        // idle
        #(rise(13) + 6.0 - $realtime);

        $display("t_read_1_ns = %.4f", t_read_1);
        $display("t_read_0_ns = %.4f", t_read_0);
        $display("t_read_ns = %.4f", t_read_1 > t_read_0 ? t_read_1 : t_read_0);
        $display("t_write_ns = %.4f", t_write);
        $display("t_wake_ns = %.4f", t_wake);
        $display("i_read_ua = %.3f", i_read);
        $display("i_write_ua = %.3f", i_write);
        $display("i_idle_ua = %.3f", i_idle);
        $display("i_pd_ua = %.4f", i_pd);
        $display("i_avg_ua = %.3f", (i_read + i_write) / 2);
        $display("t_latch_setup_ps = %.1f", dut.T_LATCH_SETUP * 1e3);
        $display("t_decode_lead_ps = %.1f", dut.T_DECODE_LEAD * 1e3);
        $display("model_bits_wrong_1 = %0d", wrong_1);
        $display("model_bits_wrong_0 = %0d", wrong_0);
        $display("model_bits_wrong = %0d", wrong + wrong_1 + wrong_0);
        $finish;
    end
endmodule
