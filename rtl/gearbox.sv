// gearbox: one pin's read FIFO and 8:16 gearbox, with the pin's bit slip. 8-bit words in on the pin's own word
// clock (deser28's wclk: the delayed, forwarded DQS divided by 4, 250 MHz), 16-bit words out at 125 MHz on the
// controller's clock (clk125), twice: dout as the deserialiser gave them, dslip slipped by SLIP bits.
//
// Clock domains (docs/blocks.md, "Clocking and reset"). wclk and clk125 are asynchronous to each other: wclk's
// phase follows the strobe delay (614 to 1536 ps over the 64 codes), the pin's route and the DQ bit's place, and in
// the logic bench its frequency is offset by a few hundred ppm. Nothing but the FIFO's memory, its Gray-coded
// pointers (each through two flip-flops) and the overflow flag (two flip-flops) crosses between them.
// Write side (wclk, every flip-flop on its falling edge): deser28 changes q on wclk's rising edge and holds it
// for 4 ns, so q is captured at the falling edge, 2 ns after it changed and 2 ns before it changes again (the
// capture edge opposite the launching one: no hold race with deser28's clock-to-q of about 0.12 ns, and about
// 1.9 ns of setup whatever the route's skew between q and wclk). Words pair up in the order they come: the first
// word after the write side's reset release is the low (earlier) byte, the next the high byte; each pair is one
// FIFO entry, {q of the later word, q of the earlier}, bit 0 the earliest bit. Which words pair is so fixed by the
// release alone: the write side's reset synchroniser (two falling-edge flip-flops, cleared asynchronously while
// wrst_src_n = 0) is released by the first two falling edges of wclk after deser28's rstb rises, and wclk toggles
// only after that release (deser28), so the first entry holds the deserialiser's third and fourth words.
// Read side (clk125): from the cycle ren rises it takes one entry a cycle (rx_byte raises ren for all eight pins
// at once, when every pin's FIFO holds START entries as the read side sees them). A read with the FIFO empty (as
// the read side sees it) sets underflow and keeps the last word; a write with the FIFO full (as the write side
// sees it) drops the entry and sets overflow. Both flags are sticky until the read path's reset.
// Depth: 2**AW = 16 entries, with rx_byte's start at FIFO_START = 5 entries seen by the read side. Why: the read side
// sees the write pointer 2 to 3 entries late (two flip-flops of clk125 after the write), the write side the read
// pointer up to 1 entry late (two falling edges of wclk, 4 ns each), and a Gray pointer caught while it changes reads
// one entry either way. At FIFO_START 5, the read side sees 6 or 7 entries before each read and the write side 8 or 9
// of 16 before each write (the logic bench's case fifo at its eight skews and 0 ppm; over its 10,400 words at +-250
// ppm, 4 to 9 and 6 to 12); an underflow needs the first at 0, an overflow the second at 16. The phase of wclk
// against clk125 is any (the start takes it up); what moves it once running: the strobe delay, 614 to 1536 ps over
// its 64 codes (922 ps, 0.12 of an 8 ns entry, the same for all eight pins: one dqs_dly for the byte); the skew
// between the eight wclks (routes and the DQ bits' places, up to 1.5 ns assumed, 0.19 entry: the pins' fills then
// differ by one entry at most); and a frequency offset, one entry per 1/offset entries. So underflow and overflow
// each lie at least 4 entries away (6, less one for a Gray pointer caught changing and one for the strobe or a pin
// moving an entry across a sampling edge): at the bench's offset of 250 ppm (tests/logic/logic_bench.py, case fifo)
// that is 16,000 words of 16 bits without a restart, and the case checks 10,400 each way (2.6 entries of drift). In
// use the clocks are mesochronous (the DQS is the DRAM's copy of the controller's clock), so only the phase wanders
// and the FIFO holds any length of burst. A FIFO that over- or underflowed is flagged (RDPATH, 0x59) until a restart
// (MODE.rd_hold written 1 then 0, or reset).
// The bit slip (read side): dslip bit i = deserialiser bit 16j - SLIP + i, taken from the 32 bits {entry j,
// entry j - 1}: dslip = {dout_new, dout_old}[16 - SLIP +: 16]. SLIP 0: dslip = dout, no added latency; SLIP k:
// the word starts k bits earlier in the stream, so that words read k UI late (read_align's shift k) read aligned
// after it. A change of SLIP repeats (up) or drops (down) bits once, like a strobe step.
// dout (the deserialiser's own word boundary, whose even bits are clke's) feeds offset calibration, which tells
// the slicers apart by bit parity; dslip feeds the checkers and the read-alignment check.
// Storage (yosys synth, AW = 4): the memory's 256 bits (16 entries of 16) and 31 flip-flops on wclk's falling edge
// (the write side's 29, its Gray pointer's top bit merged with the binary one's, and the reset synchroniser's 2);
// 54 on clk125 (the read pointers and the write pointer's two synchroniser stages, the overflow flag's two,
// underflow, with a reset; dout and dslip, 32, without). The slip is the upper half of {entry j, entry j - 1}
// shifted up by SLIP (a 4-bit shift).
// Widths: 8 bits in is deser28's word (q0 .. q7), 16 out the logic's word at 125 MHz, SLIP 4 bits (0 to 15,
// read_align's shifts); pointers AW + 1 bits (Gray-coded across the domains).
module gearbox #(
    parameter int AW = 4                  // log2 of the FIFO's depth
) (
    // write side: the pin's word clock
    input  logic        wclk,
    input  logic        wrst_src_n,       // asynchronous clear of the write side's reset synchroniser (a flip-flop
                                          // of the clk125 domain, rx_byte's copy of deser28's rstb)
    input  logic [7:0]  din,              // deser28's q, changes on wclk's rising edge
    // read side: the controller's clock
    input  logic        clk125,
    input  logic        rst_n,            // synchronous, active low: the read path's reset (clk125)
    input  logic        ren,              // take one entry this cycle
    input  logic [3:0]  slip,             // a register of the clk125 domain
    output logic [AW:0] rfill,            // entries held, as the read side sees them
    output logic [15:0] dout,
    output logic [15:0] dslip,
    output logic        underflow,        // sticky
    output logic        overflow          // sticky, synchronised into clk125
);
    localparam int DEPTH = 1 << AW;

    function automatic logic [AW:0] bin2gray(input logic [AW:0] b);
        return b ^ (b >> 1);
    endfunction
    function automatic logic [AW:0] gray2bin(input logic [AW:0] g);
        logic [AW:0] b;
        b[AW] = g[AW];
        for (int i = AW - 1; i >= 0; i--) b[i] = b[i + 1] ^ g[i];
        return b;
    endfunction

    logic [15:0] mem [DEPTH];
    logic [AW:0] rbin, rgray, wg1, wg2, rbin_n;   // the read side's pointers and its copy of the write pointer

    // ---- write side (falling edge of wclk)
    logic [1:0]  wrs;                     // the write side's reset synchroniser
    logic        wrst_n;
    always_ff @(negedge wclk or negedge wrst_src_n) begin
        if (!wrst_src_n) wrs <= 2'b00;
        else             wrs <= {wrs[0], 1'b1};
    end
    assign wrst_n = wrs[1];

    logic          half, full, ovf_w;
    logic [7:0]    lo;
    logic [AW:0]   wbin, wgray, rg1, rg2, wbin_n;
    assign wbin_n = wbin + 1'b1;
    assign full   = (wbin - gray2bin(rg2)) == (AW + 1)'(DEPTH);

    always_ff @(negedge wclk or negedge wrst_n) begin
        if (!wrst_n) begin
            half  <= 1'b0;
            lo    <= 8'd0;
            wbin  <= '0;
            wgray <= '0;
            rg1   <= '0;
            rg2   <= '0;
            ovf_w <= 1'b0;
        end else begin
            rg1 <= rgray;
            rg2 <= rg1;
            half <= !half;
            if (!half) lo <= din;
            else if (full) ovf_w <= 1'b1;
            else begin
                wbin  <= wbin_n;
                wgray <= bin2gray(wbin_n);
            end
        end
    end
    // the memory: written on the write side only (half is 0 through its reset), read by the read side only at
    // entries whose write the synchronised pointer has shown
    always_ff @(negedge wclk) begin
        if (half && !full) mem[wbin[AW-1:0]] <= {din, lo};
    end

    // ---- read side (rising edge of clk125)
    logic [1:0]   ovf_s;
    logic [15:0]  rdat;                   // the entry at the read pointer
    logic [31:0]  win;
    logic [15:0]  wsh;
    logic         empty;
    assign rbin_n = rbin + 1'b1;
    assign rfill  = gray2bin(wg2) - rbin;
    assign empty  = rfill == '0;
    assign rdat   = mem[rbin[AW-1:0]];
    assign win    = {rdat, dout};
    // win[16 - SLIP +: 16], as the upper half of win shifted up by SLIP
    assign wsh    = 16'((win << slip) >> 16);
    assign overflow = ovf_s[1];

    always_ff @(posedge clk125) begin
        if (!rst_n) begin
            rbin      <= '0;
            rgray     <= '0;
            wg1       <= '0;
            wg2       <= '0;
            ovf_s     <= 2'b00;
            underflow <= 1'b0;
        end else begin
            wg1   <= wgray;
            wg2   <= wg1;
            ovf_s <= {ovf_s[0], ovf_w};
            if (ren) begin
                if (empty) underflow <= 1'b1;
                else begin
                    rbin  <= rbin_n;
                    rgray <= bin2gray(rbin_n);
                end
            end
        end
    end
    // the words out, with no reset: until the read side's first read after a reset they hold no word of the
    // stream (held words of before, or the power-up value), as the reset value 0 held none; a checker does not
    // lock on a word repeated (prbs7_chk), and the engines count words only while they run
    always_ff @(posedge clk125) begin
        if (rst_n && ren && !empty) begin
            dout  <= rdat;
            dslip <= wsh;
        end
    end
endmodule
