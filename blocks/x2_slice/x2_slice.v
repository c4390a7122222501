// Slice of the basic cell with the X2 input path and the West and South redirection multiplexers.
module x2_slice (
    input  FW, FE, FS, FN,
    input  QW, QE, QS, QN,
    input  WW, EE, SS, NN,
    input  LW, LE, LS, LN,
    input  Q, Qbar,
    input  X2B00, X2B01, X2B10, X2B11, X2B20, X2B21, X2B30, X2B31,
    input  X2BBS, X2BOS, X2BQE,
    input  SetWout00, SetWout01, SetWout10, SetWout11, SetWout20, SetWout21, SetWout30, SetWout31,
    input  SetSout00, SetSout01, SetSout10, SetSout11, SetSout20, SetSout21, SetSout30, SetSout31,
    input  ReadEN,
    output X2, Wout, Sout
);

    // FIRST-LEVEL SELECTS
    // One select for each kind in each direction, high only while the path takes no flip-flop output and the core
    // is enabled, so that the three unchosen multiplexers hold 0.
    wire no_qe = ~X2BQE;

    // direction literals: W 11, E 01, S 10, N 00 on X2B00 and X2B10
    wire [3:0] dir_a = {X2B01, X2B00, X2B01, X2B00};   // N S E W
    wire [3:0] dir_b = {X2B11, X2B11, X2B10, X2B10};
    // kind literals: F 11, Q 01, direct 10, L 00 on X2B20 and X2B30
    wire [3:0] kind_a = {X2B21, X2B20, X2B21, X2B20};  // L direct Q F
    wire [3:0] kind_b = {X2B31, X2B31, X2B30, X2B30};

    wire [15:0] select_n;
    wire [15:0] select;

    genvar d, k;
    generate
        for (d = 0; d < 4; d = d + 1) begin : direction
            for (k = 0; k < 4; k = k + 1) begin : kind
                ib_nand6_1 decode (
                    .A(dir_a[d]), .B(dir_b[d]), .C(kind_a[k]), .D(kind_b[k]), .E(no_qe), .F(ReadEN),
                    .Y(select_n[4 * d + k])
                );
                assign select[4 * d + k] = ~select_n[4 * d + k];
            end
        end
    endgenerate

    // FIRST LEVEL
    // Data on pin 1 of each pair, select on pin 2, in the kind order F, Q, direct, L.
    wire from_w, from_e, from_s, from_n;

    ib_ao2222_2 first_w (.A1(FW), .A2(select[0]),  .B1(QW), .B2(select[1]),  .C1(WW), .C2(select[2]),  .D1(LW), .D2(select[3]),  .X(from_w));
    ib_ao2222_2 first_e (.A1(FE), .A2(select[4]),  .B1(QE), .B2(select[5]),  .C1(EE), .C2(select[6]),  .D1(LE), .D2(select[7]),  .X(from_e));
    ib_ao2222_2 first_s (.A1(FS), .A2(select[8]),  .B1(QS), .B2(select[9]),  .C1(SS), .C2(select[10]), .D1(LS), .D2(select[11]), .X(from_s));
    ib_ao2222_2 first_n (.A1(FN), .A2(select[12]), .B1(QN), .B2(select[13]), .C1(NN), .C2(select[14]), .D1(LN), .D2(select[15]), .X(from_n));

    // SECOND LEVEL
    wire second_enable = no_qe & ReadEN;
    wire chosen;

    ib_ao2222_2 second (
        .A1(from_w), .A2(X2B00 & X2B10 & second_enable),
        .B1(from_e), .B2(X2B01 & X2B10 & second_enable),
        .C1(from_s), .C2(X2B00 & X2B11 & second_enable),
        .D1(from_n), .D2(X2B01 & X2B11 & second_enable),
        .X(chosen)
    );

    // X2 OUTPUT
    // Table 4.9 has no QS bit, so the invert bit chooses Qbar over Q while QE is set.
    assign X2 = X2BQE ? (X2BBS ? Qbar : Q) : (chosen ^ X2BBS);

    // WEST REDIRECTION
    // Nine sources from E, N and S in AOI form, each select high for its code of Table 4.8 with the directions
    // turned by half a circle, all low while Read-EN is clear.
    wire [8:0] west_source = {SS, NN, EE, QS, QN, QE, FS, FN, FE};
    wire [8:0] west_select;
    wire [2:0] west_group;

    // codes SetWout00 SetWout10 SetWout20 SetWout30: FE 1110, FN 0110, FS 1010, QE 0010, QN 1100, QS 0100,
    // EE 1000, NN 0000, SS 1111
    assign west_select[0] = SetWout00 & SetWout10 & SetWout20 & SetWout31 & ReadEN;
    assign west_select[1] = SetWout01 & SetWout10 & SetWout20 & SetWout31 & ReadEN;
    assign west_select[2] = SetWout00 & SetWout11 & SetWout20 & SetWout31 & ReadEN;
    assign west_select[3] = SetWout01 & SetWout11 & SetWout20 & SetWout31 & ReadEN;
    assign west_select[4] = SetWout00 & SetWout10 & SetWout21 & SetWout31 & ReadEN;
    assign west_select[5] = SetWout01 & SetWout10 & SetWout21 & SetWout31 & ReadEN;
    assign west_select[6] = SetWout00 & SetWout11 & SetWout21 & SetWout31 & ReadEN;
    assign west_select[7] = SetWout01 & SetWout11 & SetWout21 & SetWout31 & ReadEN;
    assign west_select[8] = SetWout00 & SetWout10 & SetWout20 & SetWout30 & ReadEN;

    genvar g;
    generate
        for (g = 0; g < 3; g = g + 1) begin : west
            ib_aoi222_1 terms (
                .A1(west_source[3 * g]),     .A2(west_select[3 * g]),
                .B1(west_source[3 * g + 1]), .B2(west_select[3 * g + 1]),
                .C1(west_source[3 * g + 2]), .C2(west_select[3 * g + 2]),
                .Y(west_group[g])
            );
        end
    endgenerate

    assign Wout = ~(west_group[0] & west_group[1] & west_group[2]);

    // SOUTH REDIRECTION
    // Nine sources from N, W and E in OAI form, each select low for its code of Table 4.8 with the directions
    // turned by a quarter circle, all high while Read-EN is clear.
    wire [8:0] south_source = {EE, WW, NN, QE, QW, QN, FE, FW, FN};
    wire [8:0] south_select_n;
    wire [2:0] south_group;

    // codes SetSout00 SetSout10 SetSout20 SetSout30: FN 1110, FW 0110, FE 1010, QN 0010, QW 1100, QE 0100,
    // NN 1000, WW 0000, EE 1111
    assign south_select_n[0] = ~(SetSout00 & SetSout10 & SetSout20 & SetSout31 & ReadEN);
    assign south_select_n[1] = ~(SetSout01 & SetSout10 & SetSout20 & SetSout31 & ReadEN);
    assign south_select_n[2] = ~(SetSout00 & SetSout11 & SetSout20 & SetSout31 & ReadEN);
    assign south_select_n[3] = ~(SetSout01 & SetSout11 & SetSout20 & SetSout31 & ReadEN);
    assign south_select_n[4] = ~(SetSout00 & SetSout10 & SetSout21 & SetSout31 & ReadEN);
    assign south_select_n[5] = ~(SetSout01 & SetSout10 & SetSout21 & SetSout31 & ReadEN);
    assign south_select_n[6] = ~(SetSout00 & SetSout11 & SetSout21 & SetSout31 & ReadEN);
    assign south_select_n[7] = ~(SetSout01 & SetSout11 & SetSout21 & SetSout31 & ReadEN);
    assign south_select_n[8] = ~(SetSout00 & SetSout10 & SetSout20 & SetSout30 & ReadEN);

    generate
        for (g = 0; g < 3; g = g + 1) begin : south
            ib_oai222_1 terms (
                .A1(south_source[3 * g]),     .A2(south_select_n[3 * g]),
                .B1(south_source[3 * g + 1]), .B2(south_select_n[3 * g + 1]),
                .C1(south_source[3 * g + 2]), .C2(south_select_n[3 * g + 2]),
                .Y(south_group[g])
            );
        end
    endgenerate

    assign Sout = ~(south_group[0] | south_group[1] | south_group[2]);

endmodule
