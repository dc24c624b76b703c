// read_align: the read-alignment check, per pin, at the strobe code set now: which UI of the burst the words hold.
//
// Why. The half-rate receiver's strobe code decides which UI clke samples: at a code one UI off, clke samples the
// odd bits, the eye is the same and every bit of the words slips by one UI, which the self-synchronising PRBS7
// checker cannot see. So, as a memory interface's receiver does, the DRAM sends a known, fixed read-training
// pattern whose place in the burst is known (PATTERN, 16 bits, bit 0 first, repeated with period 16 from the
// burst's first bit, which falls on bit 0 of a gearbox word when clke samples the burst's even bits with the word
// boundary of reset), and the receiver compares what it captured with it.
// What it does. On start (a one-cycle pulse; the pins' source must be the pattern and the codes settled), it
// waits lat cycles (the loop from a code to the gearbox's word), then compares NWORDS consecutive 16-bit words of
// each pin with the pattern at every bit shift k = 0..15: shift k is the word read k UI late, word bit i =
// PATTERN bit (i + k) mod 16. Pin p matches at shift k when every one of the NWORDS words equals that rotation.
// The pattern's 16 rotations are all different (each differs from the pattern in at least 8 bits), so a pin
// matches at one shift at most; so each pin keeps the rotation its first word equals (if any) and whether every
// word since equalled the same one, 5 bits a pin rather than a flag for each of the 16 shifts. Results per pin:
// match[p] (it matched at some shift), shift (4 bits, the matching shift; 0 with no match) and aligned[p] =
// match at shift 0. Slipped by k: shift k (k = 1 one UI late,
// 15 one UI early); no match: match 0 (the eye closed, the pin not sending the pattern, or bits in error).
// done = 1 at the end (cleared by start); the results hold until the next start and read 0 after reset.
// Every output is a flip-flop. It drives no code: the strobe and VREF stay at the registers' values.
// din is the gearboxes' slipped words (rx_byte): a pin slipped by k UI with bit slip s reads shift k - s (mod 16),
// so regs' slip_apply (s + shift) leaves the next check at the same codes reading shift 0.
// Widths: 16-bit words (the gearbox's); 8 pins; shift 4 bits a pin, pin p at [4p +: 4]; the word count
// clog2(NWORDS) bits (5 for 32 words).
module read_align #(
    parameter logic [15:0] PATTERN = 16'hED14,  // bit 0 first: 0010100010110111 (model/pinmodel.py TRAIN_PATTERN)
    parameter int          NWORDS  = 32         // words compared a pin (512 bits)
) (
    input  logic         clk,
    input  logic         rst_n,      // synchronous, active low
    input  logic         start,      // one-cycle pulse
    input  logic [3:0]   lat,
    input  logic [127:0] din,        // the gearboxes' slipped words, pin p at [16p +: 16], bit 0 the earliest
    output logic         busy,
    output logic         done,
    output logic [7:0]   aligned,    // pin p matched at shift 0
    output logic [7:0]   match,      // pin p matched at some shift
    output logic [31:0]  shift       // pin p's matching shift at [4p +: 4]
);
    typedef enum logic [1:0] {S_IDLE, S_WAIT, S_CMP, S_FINISH} state_t;
    state_t st;

    logic [4:0]   wcnt;
    localparam int NCW = (NWORDS > 1) ? $clog2(NWORDS) : 1;   // the word count's width (5 bits for 32)
    logic [NCW-1:0] ncnt;
    logic [7:0]   ok;                 // pin p: every word so far equals rotation k[p] of the pattern
    logic [31:0]  kr;                 // pin p's rotation, from its first word, at [4p +: 4]

    // the pattern read k UI late: word bit i = PATTERN bit (i + k) mod 16
    function automatic logic [15:0] rot(input int k);
        logic [15:0] r;
        for (int i = 0; i < 16; i++) r[i] = PATTERN[(i + k) % 16];
        return r;
    endfunction
    // the 16 rotations as one constant
    localparam logic [255:0] ROTS = {rot(15), rot(14), rot(13), rot(12), rot(11), rot(10), rot(9), rot(8),
                                     rot(7), rot(6), rot(5), rot(4), rot(3), rot(2), rot(1), rot(0)};

    // which rotation this word is, per pin: the 16 rotations all differ, so a word equals one of them at most;
    // a pin matches at shift k when every word equals rotation k, that is when every word is a rotation and
    // the same one as the first word
    logic [7:0]  w_any;
    logic [31:0] w_k;
    always_comb begin
        for (int p = 0; p < 8; p++) begin
            w_any[p] = 1'b0;
            w_k[4*p +: 4] = 4'd0;
            for (int r = 0; r < 16; r++)
                if (din[16*p +: 16] == ROTS[16*r +: 16]) begin
                    w_any[p] = 1'b1;
                    w_k[4*p +: 4] = 4'(r);
                end
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            st      <= S_IDLE;
            wcnt    <= 5'd0;
            ncnt    <= '0;
            ok      <= 8'd0;
            kr      <= 32'd0;
            busy    <= 1'b0;
            done    <= 1'b0;
            aligned <= 8'd0;
            match   <= 8'd0;
            shift   <= 32'd0;
        end else begin
            case (st)
                S_IDLE: if (start) begin
                    busy <= 1'b1;
                    done <= 1'b0;
                    wcnt <= 5'd0;
                    st   <= S_WAIT;
                end
                S_WAIT: begin
                    if (wcnt >= 5'(lat)) begin
                        ncnt <= '0;
                        st   <= S_CMP;
                    end else wcnt <= wcnt + 5'd1;
                end
                S_CMP: begin
                    if (ncnt == '0) begin
                        ok <= w_any;
                        kr <= w_k;
                    end else begin
                        for (int p = 0; p < 8; p++)
                            ok[p] <= ok[p] && w_any[p] && (w_k[4*p +: 4] == kr[4*p +: 4]);
                    end
                    if (ncnt == NCW'(NWORDS - 1)) st <= S_FINISH;
                    else ncnt <= ncnt + 1'b1;
                end
                S_FINISH: begin
                    match <= ok;
                    for (int p = 0; p < 8; p++) begin
                        shift[4*p +: 4] <= ok[p] ? kr[4*p +: 4] : 4'd0;
                        aligned[p]      <= ok[p] && (kr[4*p +: 4] == 4'd0);
                    end
                    busy  <= 1'b0;
                    done  <= 1'b1;
                    st    <= S_IDLE;
                end
                default: st <= S_IDLE;
            endcase
        end
    end
endmodule
