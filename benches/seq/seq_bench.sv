//==============================================================================
// seq_bench.sv: sequencer checked against a model of the network
//==============================================================================

`timescale 1ns / 1ps

module seq_bench;

    //==========================================================================
    // Controls and nodes
    //==========================================================================

    // Offsets in the groups of CA, CB, CC and CD, which start at 0, 5, 10, 15
    localparam int LOAD          = 0;
    localparam int REFBOTTOM     = 1;
    localparam int VGBOTTOM      = 2;
    localparam int SHORT         = 3;
    localparam int READ          = 4;

    localparam int SHARE_POS     = 20;
    localparam int SHARE_NEG     = 21;
    localparam int SAMPLE_TOP    = 22;
    localparam int SAMPLE_BOTTOM = 23;
    localparam int READ_C1       = 24;
    localparam int PARK_TOP_C4   = 25;
    localparam int READ_TOP_C4   = 26;
    localparam int OUT_C4        = 27;
    localparam int PARK_TOP_C5   = 28;
    localparam int READ_TOP_C5   = 29;
    localparam int OUT_C5        = 30;
    localparam int MID_RESET     = 31;
    localparam int ZERO_G        = 32;
    localparam int ZERO_LOOP     = 33;
    localparam int SHIFT_CHARGE  = 34;
    localparam int COMP_ZERO     = 35;
    localparam int COMP_STROBE   = 36;
    localparam int ZERO_INN      = 37;

    // top_a to top_d
    localparam int TOP           = 38;
    localparam int CONTROLS      = 42;

    localparam logic [41:0] IDLE_PATTERN =
        (42'b1 << MID_RESET) | (42'b1 << ZERO_G) | (42'b1 << SHIFT_CHARGE) | (42'b1 << COMP_ZERO)
      | (42'b1 << ZERO_INN) | (42'b1 << SAMPLE_TOP) | (42'b1 << SAMPLE_BOTTOM)
      | (42'b01100 << 0) | (42'b01100 << 5) | (42'b01100 << 10) | (42'b01100 << 15);

    // Nodes: top and bottom plate of CA to CD at 0 to 7
    localparam int C1_TOP        = 8;
    localparam int C1_BOTTOM     = 9;
    localparam int C4_TOP        = 10;
    localparam int C4_BOTTOM     = 11;
    localparam int C5_TOP        = 12;
    localparam int C5_BOTTOM     = 13;
    localparam int MID           = 14;
    localparam int G             = 15;
    localparam int OUT           = 16;
    localparam int INN           = 17;
    localparam int CLS_OUTER     = 18;
    localparam int CLS_INNER     = 19;
    localparam int VG            = 20;
    localparam int VCM           = 21;
    localparam int VREFP         = 22;
    localparam int VIN           = 23;
    localparam int VBCM          = 24;
    localparam int PREAMP        = 25;
    localparam int LATCH         = 26;

    // A switch may close where another opens only on these nodes
    localparam logic [31:0] DRIVEN_NODES = (32'b1 << VG) | (32'b1 << VCM) | (32'b1 << VREFP);

    //==========================================================================
    // Network model
    //==========================================================================

    // Levels in units of Vr above vcm, so that halvings stay exact
    localparam real VG_LEVEL     = -0.625;
    localparam real VREFP_LEVEL  =  1.0;
    localparam real VCM_LEVEL    =  0.0;

    // Errors that a wrong sequence brings, each worth tens of codes
    localparam real RAIL         =  1.25;
    localparam real OPAMP_OFFSET =  0.05;
    localparam real COMP_OFFSET  =  0.03;
    localparam real DIRTY_READ   =  0.04;
    localparam real MID_STRAY    =  0.04;
    localparam real UNSETTLED    =  0.10;
    localparam real GARBAGE      =  0.3;
    localparam real INJECTION    =  0.04;
    localparam real KICKBACK     =  0.05;
    localparam real VG_KICK      =  0.10;

    localparam real PERIOD       = 100.0;
    localparam int  MAX_MESSAGES = 40;

    logic        clk = 1'b0;
    logic        pd;
    logic        start = 1'b0;
    logic        d = 1'bx;
    logic [41:0] controls;
    logic        released;
    logic        done;
    logic [10:0] dout;
    logic [9:0]  code;

    always #(PERIOD / 2) clk = ~clk;

    sequencer dut (
        .clk      (clk),
        .pd       (pd),
        .start    (start),
        .d        (d),
        .controls (controls),
        .released (released),
        .done     (done),
        .dout     (dout),
        .code     (code)
    );

    string       names [CONTROLS];
    logic [31:0] nodes [CONTROLS];

    real         capacitance [4];
    real         held [4];
    real         held_c1, held_c4, held_c5;
    real         vin;
    real         out;
    real         read_offset;
    real         read_level [4];
    logic        met_mid [4];
    logic        top_on_vg [4];
    logic        pending_decision;
    logic        loop_closed;
    int          read_age;
    int          read_pair;
    int          read_holder;
    logic        cls_charged;
    logic        inn_held;
    int          shift_count;
    int          autozero_count;
    logic        opamp_zeroed;
    int          comp_zero_count;
    logic        comp_zeroed;
    logic        mid_reset_seen;
    logic        zero_g_seen;
    int          strobe_age;
    int          strobes;
    logic [19:0] model_bits;
    real         bottom_charge [4];
    real         g_charge;
    logic        residue_on_out;
    logic        vg_kicked;

    // Sequence trackers
    logic [41:0] previous;
    logic        have_previous;
    int          parked_holder;
    logic        park_opened;
    logic        loop_in_zero_g;
    int          released_halves;
    logic        converting;
    real         last_edge;

    int          failures = 0;
    int          messages = 0;

    function automatic int group(int cap, int offset);
        return 5 * cap + offset;
    endfunction

    function automatic string capacitor(int cap);
        return (cap == 0) ? "CA" : (cap == 1) ? "CB" : (cap == 2) ? "CC" : "CD";
    endfunction

    task automatic fail(input string message);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL %0.0f ns: %s", $realtime, message);
        messages++;
    endtask

    //--------------------------------------------------------------------------
    // Names and nodes of the controls
    //--------------------------------------------------------------------------

    initial begin
        string letter [4];
        letter = '{"a", "b", "c", "d"};
        for (int cap = 0; cap < 4; cap++) begin
            names[group(cap, LOAD)]      = {"load_", letter[cap]};
            names[group(cap, REFBOTTOM)] = {"refbottom_", letter[cap]};
            names[group(cap, VGBOTTOM)]  = {"vgbottom_", letter[cap]};
            names[group(cap, SHORT)]     = {"short_", letter[cap]};
            names[group(cap, READ)]      = {"read_", letter[cap]};
            names[TOP + cap]             = {"top_", letter[cap]};
            nodes[group(cap, LOAD)]      = (32'b1 << 2 * cap) | (32'b1 << (cap < 2 ? VREFP : VCM));
            nodes[group(cap, REFBOTTOM)] = (32'b1 << 2 * cap + 1) | (32'b1 << (cap < 2 ? VCM : VREFP));
            nodes[group(cap, VGBOTTOM)]  = (32'b1 << 2 * cap + 1) | (32'b1 << VG);
            nodes[group(cap, SHORT)]     = (32'b1 << 2 * cap) | (32'b1 << 2 * cap + 1);
            nodes[group(cap, READ)]      = (32'b1 << 2 * cap + 1) | (32'b1 << G);
            nodes[TOP + cap]             = (32'b1 << 2 * cap) | (32'b1 << MID);
        end
        names[SHARE_POS]     = "share_pos";     nodes[SHARE_POS]     = (32'b1 << 0) | (32'b1 << 2);
        names[SHARE_NEG]     = "share_neg";     nodes[SHARE_NEG]     = (32'b1 << 4) | (32'b1 << 6);
        names[SAMPLE_TOP]    = "sample_top";    nodes[SAMPLE_TOP]    = (32'b1 << C1_TOP) | (32'b1 << VG);
        names[SAMPLE_BOTTOM] = "sample_bottom"; nodes[SAMPLE_BOTTOM] = (32'b1 << C1_BOTTOM) | (32'b1 << VIN);
        names[READ_C1]       = "read_c1";       nodes[READ_C1]       = (32'b1 << C1_TOP) | (32'b1 << MID) | (32'b1 << C1_BOTTOM) | (32'b1 << OUT);
        names[PARK_TOP_C4]   = "park_top_c4";   nodes[PARK_TOP_C4]   = (32'b1 << C4_TOP) | (32'b1 << VG);
        names[READ_TOP_C4]   = "read_top_c4";   nodes[READ_TOP_C4]   = (32'b1 << C4_TOP) | (32'b1 << MID);
        names[OUT_C4]        = "out_c4";        nodes[OUT_C4]        = (32'b1 << C4_BOTTOM) | (32'b1 << OUT);
        names[PARK_TOP_C5]   = "park_top_c5";   nodes[PARK_TOP_C5]   = (32'b1 << C5_TOP) | (32'b1 << VG);
        names[READ_TOP_C5]   = "read_top_c5";   nodes[READ_TOP_C5]   = (32'b1 << C5_TOP) | (32'b1 << MID);
        names[OUT_C5]        = "out_c5";        nodes[OUT_C5]        = (32'b1 << C5_BOTTOM) | (32'b1 << OUT);
        names[MID_RESET]     = "mid_reset";     nodes[MID_RESET]     = (32'b1 << MID) | (32'b1 << G) | (32'b1 << VG);
        names[ZERO_G]        = "zero_g";        nodes[ZERO_G]        = (32'b1 << G) | (32'b1 << VG);
        names[ZERO_LOOP]     = "zero_loop";     nodes[ZERO_LOOP]     = (32'b1 << CLS_OUTER) | (32'b1 << OUT);
        names[ZERO_INN]      = "zero_inn";      nodes[ZERO_INN]      = (32'b1 << CLS_INNER) | (32'b1 << INN);
        names[SHIFT_CHARGE]  = "shift_charge";  nodes[SHIFT_CHARGE]  = (32'b1 << CLS_OUTER) | (32'b1 << VCM) | (32'b1 << CLS_INNER) | (32'b1 << VBCM);
        names[COMP_ZERO]     = "comp_zero";     nodes[COMP_ZERO]     = (32'b1 << PREAMP);
        names[COMP_STROBE]   = "comp_strobe";   nodes[COMP_STROBE]   = (32'b1 << LATCH);
    end

    //--------------------------------------------------------------------------
    // Power-down of the network
    //--------------------------------------------------------------------------

    task automatic network_down();
        for (int cap = 0; cap < 4; cap++) begin
            held[cap]          = GARBAGE;
            read_level[cap]    = GARBAGE;
            met_mid[cap]       = 1'b0;
            top_on_vg[cap]     = 1'b0;
            bottom_charge[cap] = 0.0;
        end
        g_charge         = 0.0;
        residue_on_out   = 1'b0;
        vg_kicked        = 1'b0;
        held_c1          = GARBAGE;
        held_c4          = GARBAGE;
        held_c5          = GARBAGE;
        out              = RAIL;
        loop_closed      = 1'b0;
        read_age         = 0;
        cls_charged      = 1'b0;
        inn_held         = 1'b0;
        shift_count      = 0;
        autozero_count   = 0;
        opamp_zeroed     = 1'b0;
        comp_zero_count  = 0;
        comp_zeroed      = 1'b0;
        mid_reset_seen   = 1'b0;
        zero_g_seen      = 1'b0;
        strobe_age       = 5;
        pending_decision = 1'bx;
        parked_holder    = 0;
        park_opened      = 1'b0;
        loop_in_zero_g   = 1'b0;
        d                = 1'bx;
    endtask

    //--------------------------------------------------------------------------
    // Rules that hold in every half cycle
    //--------------------------------------------------------------------------

    task automatic static_rules(input logic [41:0] c);
        int   pair_tops;
        int   pair_bottoms;
        int   shorts;
        int   holder_reads;
        logic share;

        pair_tops    = 0;
        pair_bottoms = 0;
        shorts       = 0;
        for (int cap = 0; cap < 4; cap++) begin
            share = (cap < 2) ? c[SHARE_POS] : c[SHARE_NEG];
            if (c[group(cap, REFBOTTOM)] && (c[group(cap, VGBOTTOM)] || c[group(cap, READ)]))
                fail($sformatf("bottom of %s on two sources", capacitor(cap)));
            if (c[group(cap, VGBOTTOM)] && c[group(cap, READ)] && !c[ZERO_G])
                fail($sformatf("bottom of %s on vg and on a G that zero_g does not hold", capacitor(cap)));
            if (c[group(cap, LOAD)] + c[group(cap, SHORT)] + c[TOP + cap] + share > 1)
                fail($sformatf("top of %s on two sources", capacitor(cap)));
            if (c[group(cap, LOAD)] && !c[group(cap, REFBOTTOM)])
                fail($sformatf("%s without its reference bottom", names[group(cap, LOAD)]));
            if (c[group(cap, READ)] && !c[TOP + cap])
                fail($sformatf("bottom of %s on G with its top off mid", capacitor(cap)));
            if (c[TOP + cap] && !c[group(cap, VGBOTTOM)] && !c[group(cap, READ)])
                fail($sformatf("bottom of %s floating with its top on mid", capacitor(cap)));
            pair_tops    += c[TOP + cap];
            pair_bottoms += c[group(cap, READ)];
            shorts       += c[group(cap, SHORT)];
        end
        holder_reads = c[READ_C1] + c[READ_TOP_C4] + c[READ_TOP_C5];

        if (pair_tops > 1)                                    fail("two pair capacitors on mid");
        if (pair_bottoms > 1)                                 fail("two pair capacitors on G");
        if (holder_reads > 1)                                 fail("two holders read");
        if (c[MID_RESET] && (pair_tops + pair_bottoms + holder_reads) > 0)
                                                              fail("mid_reset during a read");
        if (c[ZERO_G] && holder_reads > 0)                    fail("zero_g during a holder read");
        if (shorts > 0 && (pair_tops + pair_bottoms) > 0)     fail("short during a read");
        if (c[ZERO_LOOP] && (c[READ_C1] | c[OUT_C4] | c[OUT_C5]))
                                                              fail("zero_loop with a holder on out");
        if (c[READ_C1] + c[OUT_C4] + c[OUT_C5] > 2)           fail("three holders on out");
        if (c[SAMPLE_TOP] && c[READ_C1])                      fail("sample_top with read_c1");
        if (c[SAMPLE_BOTTOM] && c[READ_C1])                   fail("sample_bottom with read_c1");
        if (c[PARK_TOP_C4] && c[READ_TOP_C4])                 fail("C4 parked and read");
        if (c[PARK_TOP_C5] && c[READ_TOP_C5])                 fail("C5 parked and read");
        if (c[ZERO_LOOP] && c[SHIFT_CHARGE])                  fail("zero_loop with shift_charge");
        if (c[COMP_STROBE] && c[COMP_ZERO])                   fail("comp_strobe during comp_zero");
    endtask

    //--------------------------------------------------------------------------
    // Rules between two half cycles
    //--------------------------------------------------------------------------

    task automatic edge_rules(input logic [41:0] prior, input logic [41:0] c);
        logic [41:0] rising;
        logic [41:0] falling;
        logic [31:0] making;
        logic [31:0] breaking;
        logic [31:0] island;
        logic [31:0] inn_node;
        logic        joined;
        int          holder_park;
        int          holder_out;

        rising   = c & ~prior;
        falling  = prior & ~c;
        making   = '0;
        breaking = '0;
        for (int i = 0; i < CONTROLS; i++) begin
            if (rising[i])  making   |= nodes[i];
            if (falling[i]) breaking |= nodes[i];
        end

        // Break before make on every node but the driven ones
        if (making & breaking & ~DRIVEN_NODES)
            for (int i = 0; i < CONTROLS; i++)
                if (rising[i] && (nodes[i] & breaking & ~DRIVEN_NODES))
                    fail($sformatf("%s closes at the edge where a switch on its node opens", names[i]));

        // C1 samples on its top plate
        if (falling[SAMPLE_BOTTOM] && (c[SAMPLE_TOP] || falling[SAMPLE_TOP]))
            fail("sample_bottom opened before sample_top");

        // Read capacitor joins mid and G while vgbottom and zero_g hold them
        for (int cap = 0; cap < 4; cap++) begin
            if (rising[TOP + cap] && !(prior[group(cap, VGBOTTOM)] && c[group(cap, VGBOTTOM)]))
                fail($sformatf("top of %s met mid with its bottom off vg", capacitor(cap)));
            if (rising[group(cap, READ)] && !(prior[group(cap, VGBOTTOM)] && c[group(cap, VGBOTTOM)]))
                fail($sformatf("bottom of %s reached G with vgbottom open", capacitor(cap)));
            if (rising[group(cap, READ)] && !(prior[ZERO_G] && c[ZERO_G]))
                fail($sformatf("bottom of %s reached G with zero_g open", capacitor(cap)));
            if (falling[group(cap, VGBOTTOM)] && c[TOP + cap] && !(c[group(cap, READ)] && c[ZERO_G]))
                fail($sformatf("%s opened with the bottom of %s off a held G", names[group(cap, VGBOTTOM)], capacitor(cap)));
        end

        // zero_g opens last on G, joined to the read capacitor
        if (falling[ZERO_G]) begin
            island = 32'b1 << G;
            joined = 1'b0;
            for (int cap = 0; cap < 4; cap++)
                if (prior[group(cap, READ)]) begin
                    island |= 32'b1 << 2 * cap + 1;
                    joined |= c[group(cap, READ)];
                end
            if (!joined)
                fail("zero_g opened with no pair capacitor on G");
            for (int i = 0; i < CONTROLS; i++)
                if (i != ZERO_G && prior[i] && (nodes[i] & island) && (nodes[i] & ~island))
                    fail($sformatf("%s still closed on G when zero_g opened", names[i]));
        end

        // Holder parked from the start of the holder read
        if (rising[READ_C1] || rising[READ_TOP_C4] || rising[READ_TOP_C5]) begin
            parked_holder = c[PARK_TOP_C4] ? 4 : c[PARK_TOP_C5] ? 5 : 0;
            park_opened   = 1'b0;
            if (parked_holder == 0)
                fail("holder read starts with no holder parked");
        end

        // Park opens at or before the strobe and before the bottom of its holder
        if (rising[COMP_STROBE] && (c[PARK_TOP_C4] | c[PARK_TOP_C5]))
            fail("park_top still closed after the strobe");
        if (parked_holder != 0) begin
            holder_park = (parked_holder == 4) ? PARK_TOP_C4 : PARK_TOP_C5;
            holder_out  = (parked_holder == 4) ? OUT_C4 : OUT_C5;
            if (falling[holder_park]) begin
                park_opened = 1'b1;
                if (!c[holder_out])
                    fail("out of the new holder opened with or before its park_top");
            end
        end
        for (int cap = 0; cap < 4; cap++)
            if (falling[group(cap, READ)]) begin
                if (parked_holder != 0 && !park_opened)
                    fail("park_top still closed when the read ended");
                parked_holder = 0;
            end

        // G floats while the loop swings back from the residue
        if (rising[ZERO_LOOP] && residue_on_out && (c[ZERO_G] || c[MID_RESET]))
            fail("G held on vg as zero_loop closed after a read");
        if ((rising[ZERO_G] || rising[MID_RESET]) && residue_on_out && !prior[ZERO_LOOP])
            fail("G held on vg before zero_loop closed after a read");

        // Op-amp auto-zero inside zero_g
        if (rising[ZERO_G])
            loop_in_zero_g = 1'b0;
        if (c[ZERO_G] && c[ZERO_LOOP] && c[ZERO_INN])
            loop_in_zero_g = 1'b1;
        if (falling[ZERO_G]) begin
            if (c[ZERO_LOOP] || falling[ZERO_LOOP])
                fail("zero_g opened before zero_loop");
            if (c[ZERO_INN] || falling[ZERO_INN])
                fail("zero_g opened before zero_inn");
            if (!loop_in_zero_g)
                fail("zero_g opened with no auto-zero of the op-amp");
        end

        // zero_inn opens last on inn
        if (falling[ZERO_INN]) begin
            inn_node = (32'b1 << INN) | (32'b1 << CLS_INNER);
            for (int i = 0; i < CONTROLS; i++)
                if (i != ZERO_INN && prior[i] && (nodes[i] & inn_node))
                    fail($sformatf("%s still closed on inn when zero_inn opened", names[i]));
        end
    endtask

    //--------------------------------------------------------------------------
    // Network response to one half cycle
    //--------------------------------------------------------------------------

    task automatic network(input logic [41:0] prior, input logic [41:0] c);
        real  bottom [4];
        logic driven [4];
        real  top;
        real  charge;
        int   pair;
        int   holder;
        real  held_old;
        real  level;
        logic decision;
        int   first;

        // Pair capacitors: load, short, then share
        for (int cap = 0; cap < 4; cap++) begin
            driven[cap] = 1'b1;
            if (c[group(cap, REFBOTTOM)])
                bottom[cap] = (cap < 2) ? VCM_LEVEL : VREFP_LEVEL;
            else if (c[group(cap, VGBOTTOM)] || c[group(cap, READ)])
                bottom[cap] = VG_LEVEL;
            else
                driven[cap] = 1'b0;

            if (c[group(cap, SHORT)]) begin
                held[cap]    = 0.0;
                met_mid[cap] = 1'b0;
            end else if (c[group(cap, LOAD)] && driven[cap]) begin
                top          = (cap < 2) ? VREFP_LEVEL : VCM_LEVEL;
                held[cap]    = top - bottom[cap];
                met_mid[cap] = 1'b0;
            end
        end

        // A top plate meeting mid charges the stray of mid and keeps the loss,
        // while the read sees the level from before it
        for (int cap = 0; cap < 4; cap++)
            if (c[TOP + cap] && !prior[TOP + cap]) begin
                if (met_mid[cap])
                    fail($sformatf("%s read again without a reset", capacitor(cap)));
                read_level[cap] = held[cap];
                top_on_vg[cap]  = prior[group(cap, VGBOTTOM)] && c[group(cap, VGBOTTOM)];
                held[cap]      -= MID_STRAY;
                met_mid[cap]    = 1'b1;
            end

        for (int side = 0; side < 2; side++) begin
            first = 2 * side;
            if ((side == 0 ? c[SHARE_POS] : c[SHARE_NEG]) && !(side == 0 ? prior[SHARE_POS] : prior[SHARE_NEG]))
                for (int cap = first; cap < first + 2; cap++)
                    if (met_mid[cap])
                        fail($sformatf("%s shared after its top met mid", capacitor(cap)));
            if ((side == 0 ? c[SHARE_POS] : c[SHARE_NEG])
                    && driven[first] && driven[first + 1]
                    && !c[group(first, READ)] && !c[group(first + 1, READ)]
                    && !c[TOP + first] && !c[TOP + first + 1]
                    && !c[group(first, LOAD)] && !c[group(first + 1, LOAD)]
                    && !c[group(first, SHORT)] && !c[group(first + 1, SHORT)]) begin
                charge = capacitance[first] * held[first] + capacitance[first + 1] * held[first + 1];
                if (bottom[first] == bottom[first + 1]) begin
                    held[first]     = charge / (capacitance[first] + capacitance[first + 1]);
                    held[first + 1] = held[first];
                end else begin
                    top = (charge + capacitance[first] * bottom[first] + capacitance[first + 1] * bottom[first + 1])
                        / (capacitance[first] + capacitance[first + 1]);
                    held[first]     = top - bottom[first];
                    held[first + 1] = top - bottom[first + 1];
                end
            end
        end

        // C1 samples vin against vg
        if (c[SAMPLE_TOP] && c[SAMPLE_BOTTOM])
            held_c1 = VG_LEVEL - vin;

        // Level-shift capacitor, and inn held at vbcm through it in idle
        if (c[SHIFT_CHARGE] && !c[ZERO_LOOP]) begin
            shift_count++;
            if (shift_count >= 2)
                cls_charged = 1'b1;
            if (shift_count >= 2 && c[ZERO_INN])
                inn_held = 1'b1;
        end else begin
            shift_count = 0;
        end

        if (c[MID_RESET]) mid_reset_seen = 1'b1;
        if (c[ZERO_G])    zero_g_seen    = 1'b1;

        // Channel charge of the wide switches stays on an island that zero_g
        // does not drain, and enters the next read
        for (int cap = 0; cap < 4; cap++) begin
            if (prior[group(cap, VGBOTTOM)] && !c[group(cap, VGBOTTOM)])
                bottom_charge[cap] += INJECTION;
            if (c[group(cap, VGBOTTOM)] || c[group(cap, REFBOTTOM)] || (c[group(cap, READ)] && c[ZERO_G]))
                bottom_charge[cap] = 0.0;
        end
        if (prior[MID_RESET] && !c[MID_RESET])
            g_charge += INJECTION;
        if (c[ZERO_G])
            g_charge = 0.0;

        // The loop swinging back from a residue kicks a held G, and vg then
        // scales the next parked residue
        if (c[ZERO_LOOP] && !prior[ZERO_LOOP]) begin
            if (residue_on_out && (c[ZERO_G] || c[MID_RESET]))
                vg_kicked = 1'b1;
            residue_on_out = 1'b0;
        end

        // Read loop: one pair capacitor from G to mid, one holder from mid to out
        pair = -1;
        for (int cap = 0; cap < 4; cap++)
            if (c[group(cap, READ)] && c[TOP + cap] && !c[group(cap, VGBOTTOM)] && !c[group(cap, REFBOTTOM)]
                    && !c[group(cap, SHORT)] && !c[group(cap, LOAD)])
                pair = cap;
        holder = c[READ_C1] ? 1 : (c[READ_TOP_C4] && c[OUT_C4]) ? 4 : (c[READ_TOP_C5] && c[OUT_C5]) ? 5 : 0;

        if (pair >= 0 && holder != 0 && !c[ZERO_G] && !c[MID_RESET] && !c[ZERO_LOOP] && !c[ZERO_INN]) begin
            if (!loop_closed || pair != read_pair || holder != read_holder) begin
                read_age    = 1;
                read_pair   = pair;
                read_holder = holder;
                read_offset = 0.0;
                if (!opamp_zeroed) begin
                    fail("read with no op-amp auto-zero before it");
                    read_offset += OPAMP_OFFSET;
                end
                if (!(mid_reset_seen && zero_g_seen)) begin
                    fail("read with mid or G not reset before it");
                    read_offset += DIRTY_READ;
                end
                // The stray of mid is charged by the holder instead
                if (!(prior[TOP + pair] && top_on_vg[pair]))
                    read_offset += DIRTY_READ;
                read_offset += bottom_charge[pair] + g_charge;
                // Each read takes a fresh auto-zero and reset of its own
                opamp_zeroed   = 1'b0;
                mid_reset_seen = 1'b0;
                zero_g_seen    = 1'b0;
            end else begin
                read_age++;
            end
            loop_closed    = 1'b1;
            residue_on_out = 1'b1;
            held_old       = (holder == 1) ? held_c1 : (holder == 4) ? held_c4 : held_c5;
            out            = VG_LEVEL + read_level[pair] - held_old + read_offset;
        end else begin
            loop_closed = 1'b0;
            read_age    = 0;
            out         = (c[ZERO_LOOP] && c[ZERO_INN] && cls_charged && inn_held) ? VCM_LEVEL : RAIL;
        end

        // Holder parked on vg follows out. Parked through the strobe it takes
        // the latch kick on out, and after a kick of vg a scaled residue.
        level = (loop_closed && read_age < 3) ? out + UNSETTLED : out;
        if (c[COMP_STROBE]) level += KICKBACK;
        if (vg_kicked)      level *= 1.0 + VG_KICK;
        if (c[PARK_TOP_C4] && c[OUT_C4]) held_c4 = VG_LEVEL - level;
        if (c[PARK_TOP_C5] && c[OUT_C5]) held_c5 = VG_LEVEL - level;

        // A holder that leaves out before its top leaves vg keeps the channel
        // charge of its out switch
        if (prior[OUT_C4] && !c[OUT_C4] && prior[PARK_TOP_C4]) held_c4 += INJECTION;
        if (prior[OUT_C5] && !c[OUT_C5] && prior[PARK_TOP_C5]) held_c5 += INJECTION;
        if ((prior[PARK_TOP_C4] && !c[PARK_TOP_C4]) || (prior[PARK_TOP_C5] && !c[PARK_TOP_C5]))
            vg_kicked = 1'b0;

        // Op-amp auto-zero, kept when its loop opens inside zero_g. The loop
        // settles to the read level only from an inn held at vbcm before.
        if (c[ZERO_LOOP] && c[ZERO_INN] && c[ZERO_G] && cls_charged && inn_held)
            autozero_count++;
        if ((prior[ZERO_LOOP] && prior[ZERO_INN]) && !(c[ZERO_LOOP] && c[ZERO_INN])) begin
            opamp_zeroed   = c[ZERO_G] && autozero_count >= 2;
            autozero_count = 0;
        end
        if (prior[ZERO_G] && !c[ZERO_G] && (c[ZERO_LOOP] || c[ZERO_INN]))
            opamp_zeroed = 1'b0;

        // Comparator
        if (c[COMP_ZERO]) begin
            comp_zero_count++;
            if (comp_zero_count >= 2)
                comp_zeroed = 1'b1;
        end else begin
            comp_zero_count = 0;
        end

        // d holds only from c4b to c5b, so that a decision taken at any edge
        // other than c5a reads x
        strobe_age++;
        if (strobe_age == 2)
            d = pending_decision;
        if (strobe_age == 4)
            d = 1'bx;

        if (c[COMP_STROBE] && !prior[COMP_STROBE]) begin
            level = out;
            if (!comp_zeroed) begin
                fail("strobe with no comparator auto-zero before it");
                level += COMP_OFFSET;
            end
            if (!loop_closed || read_age < 5) begin
                fail("strobe before the read settled");
                level += UNSETTLED;
            end
            decision         = (level >= VCM_LEVEL);
            pending_decision = decision;
            d                = 1'bx;
            strobe_age       = 0;
            comp_zeroed      = 1'b0;
            if (strobes < 20)
                model_bits[19 - strobes] = decision;
            strobes++;
        end
    endtask

    //--------------------------------------------------------------------------
    // Monitor, one sample in every half cycle
    //--------------------------------------------------------------------------

    always @(clk) begin
        last_edge = $realtime;
        #10;
        if (pd || released !== 1'b1) begin
            if (controls !== 42'b0)
                fail($sformatf("controls %b while not released", controls));
            if (released !== 1'b0)
                fail("released not low while held");
            released_halves = 0;
            parked_holder   = 0;
            previous        = 42'b0;
            have_previous   = 1'b1;
        end else if ($isunknown(controls)) begin
            fail($sformatf("unknown controls %b", controls));
        end else begin
            released_halves++;
            static_rules(controls);
            if (have_previous)
                edge_rules(previous, controls);
            network(previous, controls);
            if (!converting && released_halves > 6 && controls !== IDLE_PATTERN)
                fail($sformatf("controls %b while idle", controls));
            previous      = controls;
            have_previous = 1'b1;
        end
    end

    // Controls move only at clock edges
    always @(controls)
        if ($realtime - last_edge > 5.0 && !pd)
            fail("a control moved away from a clock edge");

    always @(posedge pd)
        network_down();

    // Core clock phases at full width, apart from those that pd cuts
    real core_clock_edge = 0.0;
    real pd_edge         = 0.0;

    always @(pd)
        pd_edge = $realtime;

    always @(dut.core_clock) begin
        if (!$isunknown(dut.core_clock) && core_clock_edge > pd_edge
                && $realtime - core_clock_edge < PERIOD / 2 - 2.0)
            fail($sformatf("core clock phase of %0.2f ns", $realtime - core_clock_edge));
        core_clock_edge = $realtime;
    end

    // released moves only at a rising edge of clk or with pd
    real rising_edge = 0.0;

    always @(posedge clk)
        rising_edge = $realtime;

    always @(released) begin
        real moved;
        moved = $realtime;
        #0.5;
        if ($isunknown(released) && moved > 0.0)
            fail("released unknown");
        else if (!pd && moved - rising_edge > 5.0)
            fail("released moved away from a rising edge");
    end

    //==========================================================================
    // Stimulus
    //==========================================================================

    real  vector_fraction [0:1023];
    real  vector_epsilon  [0:1023];
    int   vector_code_a   [0:1023];
    int   vector_code_b   [0:1023];
    int   vector_dout     [0:1023];
    int   vector_code     [0:1023];
    int   vectors = 0;
    int   third = -1;
    int   two_thirds = -1;

    task automatic read_vectors();
        string path;
        string line;
        int    file;
        int    fields;
        real   fraction, epsilon;
        int    code_a, code_b, sum, averaged;

        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/sequencer_vectors.txt";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while (!$feof(file) && vectors < 1024) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line.substr(0, 0) == "#" || line.substr(0, 0) == "\n")
                continue;
            fields = $sscanf(line, "%f %f %d %d %d %d", fraction, epsilon, code_a, code_b, sum, averaged);
            if (fields != 6)
                $fatal(1, "unreadable vector line: %s", line);
            vector_fraction[vectors] = fraction;
            vector_epsilon[vectors]  = epsilon;
            vector_code_a[vectors]   = code_a;
            vector_code_b[vectors]   = code_b;
            vector_dout[vectors]     = sum;
            vector_code[vectors]     = averaged;
            if (epsilon == 0.0 && fraction == 1.0 / 3.0) third = vectors;
            if (epsilon == 0.0 && fraction == 2.0 / 3.0) two_thirds = vectors;
            vectors++;
        end
        $fclose(file);
        if (vectors < 300 || third < 0 || two_thirds < 0)
            $fatal(1, "%0d vectors in %s, or 1/3 or 2/3 missing", vectors, path);
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // One conversion of a vector, with a second start at cycle restart if nonzero
    task automatic convert(input int index, input string label, input int restart = 0);
        int  cycles;
        real epsilon;

        vin         = vector_fraction[index];
        epsilon     = vector_epsilon[index];
        capacitance = '{1.0 + epsilon, 1.0 - epsilon, 1.0 + epsilon, 1.0 - epsilon};

        @(negedge clk);
        strobes    = 0;
        model_bits = 'x;
        start      = 1'b1;
        @(posedge clk);
        converting = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (done !== 1'b0)
            fail($sformatf("%s: done still high after start", label));

        cycles = 0;
        while (done !== 1'b1 && cycles < 200) begin
            @(posedge clk);
            #1;
            cycles++;
            start = (cycles == restart);
        end
        start      = 1'b0;
        converting = 1'b0;

        if (cycles != 130)
            fail($sformatf("%s: conversion took %0d cycles", label, cycles));
        if (strobes != 20)
            fail($sformatf("%s: %0d strobes", label, strobes));
        if (model_bits[19:10] !== vector_code_a[index][9:0] || model_bits[9:0] !== vector_code_b[index][9:0])
            fail($sformatf("%s: pass codes %0d %0d, expected %0d %0d", label,
                           model_bits[19:10], model_bits[9:0], vector_code_a[index], vector_code_b[index]));
        if (dout !== vector_dout[index][10:0] || code !== vector_code[index][9:0])
            fail($sformatf("%s: dout %0d code %0d, expected %0d %0d", label,
                           dout, code, vector_dout[index], vector_code[index]));
    endtask

    task automatic power_down(input int cycles);
        @(negedge clk);
        pd = 1'b1;
        wait_cycles(cycles);
    endtask

    // Release pd at an offset in ns from a rising edge, then wait for released.
    // A nonzero settle holds the first release stage unknown for most of a
    // cycle after that edge, as a metastable stage would be, and then lets it
    // resolve high (1) or low until the next edge (2).
    task automatic power_up(input real offset, input string label, input int settle = 0);
        int edges;

        @(posedge clk);
        wait_cycles(2);
        #(PERIOD + offset);
        pd = 1'b0;
        if (settle != 0)
            fork
                metastable_first_stage(settle);
            join_none
        edges = 0;
        while (released !== 1'b1 && edges < 10) begin
            @(posedge clk);
            #1;
            edges++;
        end
        if (edges < 2 || edges > 3)
            fail($sformatf("%s: released after %0d edges", label, edges));
        if (done !== 1'b0)
            fail($sformatf("%s: done high after release", label));

        // Clock gate opens one cycle after release, idle pattern half a cycle later
        repeat (2) begin
            @(posedge clk);
            #1;
            if (controls !== 42'b0)
                fail($sformatf("%s: controls on before the clock gate opened", label));
        end
        @(negedge clk);
        #1;
        if (controls !== IDLE_PATTERN)
            fail($sformatf("%s: no idle pattern after the first core cycle", label));
        wait_cycles(1);
    endtask

    task automatic metastable_first_stage(input int settle);
        @(posedge clk);
        #0.1;
        force dut.release_stage.first_stage = 1'bx;
        #(0.9 * PERIOD);
        if (settle == 2) begin
            force dut.release_stage.first_stage = 1'b0;
            @(posedge clk);
            #1;
        end
        release dut.release_stage.first_stage;
    endtask

    //--------------------------------------------------------------------------
    // Cases
    //--------------------------------------------------------------------------

    initial begin
        real offsets [5];
        logic [10:0] held_dout;

        // pd rises here and not in its declaration, which makes no event. The
        // release stage resets on the level of pd, the core on the edge of released.
        pd            = 1'b1;
        converting    = 1'b0;
        have_previous = 1'b0;
        previous      = 42'b0;
        last_edge     = 0.0;
        network_down();
        read_vectors();

        // Power-up with pd alone
        wait_cycles(5);
        power_up(PERIOD / 2, "power-up");

        // Every vector
        for (int i = 0; i < vectors; i++)
            convert(i, $sformatf("vector %0d (%0.6f, e %0.3f)", i, vector_fraction[i], vector_epsilon[i]));

        // done and dout held until the next start
        held_dout = dout;
        wait_cycles(30);
        if (done !== 1'b1 || dout !== held_dout)
            fail("done or dout not held after the conversion");

        // pd at cycle 40 aborts, a start 1 us after release converts
        @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        converting = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait_cycles(39);
        #(PERIOD / 4);
        pd = 1'b1;
        converting = 1'b0;
        #1;
        if (done !== 1'b0 || controls !== 42'b0)
            fail("abort: done or controls not low at pd");
        wait_cycles(20);
        @(negedge clk);
        pd = 1'b0;
        #(1000.0 - PERIOD / 2);
        if (done !== 1'b0)
            fail("abort: done high after release");
        convert(third, "start 1 us after an abort");

        // Start during pd is ignored
        power_down(5);
        start = 1'b1;
        wait_cycles(2);
        @(negedge clk);
        start = 1'b0;
        power_up(PERIOD / 2, "start during pd");
        wait_cycles(150);
        if (done !== 1'b0)
            fail("start during pd: a conversion ran");
        convert(two_thirds, "after a start during pd");

        // Start during a conversion is ignored
        convert(third, "start again at cycle 60", 60);
        wait_cycles(150);
        if (done !== 1'b1)
            fail("start during a conversion: done fell");

        // Release close to a clock edge
        offsets = '{-1.0, -0.01, 0.0, 0.01, 1.0};
        for (int i = 0; i < 5; i++) begin
            power_down(5);
            power_up(offsets[i], $sformatf("release %0.2f ns from an edge", offsets[i]));
            convert(third, $sformatf("after a release %0.2f ns from an edge", offsets[i]));
        end

        // Release close to a falling edge
        offsets = '{PERIOD / 2 - 1.0, PERIOD / 2 - 0.01, PERIOD / 2, PERIOD / 2 + 0.01, PERIOD / 2 + 1.0};
        for (int i = 0; i < 5; i++) begin
            power_down(5);
            power_up(offsets[i], $sformatf("release %0.2f ns from a rising edge", offsets[i]));
            convert(third, $sformatf("after a release %0.2f ns from a rising edge", offsets[i]));
        end

        // Release just before a rising edge with a metastable first stage
        for (int settle = 1; settle <= 2; settle++) begin
            power_down(5);
            power_up(-0.01, $sformatf("metastable release %0d", settle), settle);
            convert(third, $sformatf("after a metastable release %0d", settle));
        end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $finish;
    end

    // Bound on the whole run
    initial begin
        #50ms;
        $fatal(1, "time-out");
    end

endmodule
