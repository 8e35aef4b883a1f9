// FDCCII ideal terminal matrix, with the tracking gains of matrix (8)

`include "disciplines.vams"

module fdccii_ideal(Y1, Y2, Y3, Y4, XA, XB, ZAP, ZAN, ZBP, ZBN, ZBPC, ZANC, ZBNC, IBIAS, VDD, VSS);
    inout Y1, Y2, Y3, Y4, XA, XB, ZAP, ZAN, ZBP, ZBN, ZBPC, ZANC, ZBNC, IBIAS, VDD, VSS;
    electrical Y1, Y2, Y3, Y4, XA, XB, ZAP, ZAN, ZBP, ZBN, ZBPC, ZANC, ZBNC, IBIAS, VDD, VSS;

    // voltage gains
    parameter real beta1 = 1.0;
    parameter real beta2 = 1.0;
    parameter real beta3 = 1.0;
    parameter real beta4 = 1.0;

    // current gains, and those of the three copies
    parameter real alpha_ap = 1.0;
    parameter real alpha_an = 1.0;
    parameter real alpha_bp = 1.0;
    parameter real alpha_bn = 1.0;
    parameter real alpha_bpc = 1.0;
    parameter real alpha_anc = 1.0;
    parameter real alpha_bnc = 1.0;

    // bias input, a plain resistor to VSS
    parameter real rbias = 100e3 from (0:inf);

    branch (XA, VSS) xa;
    branch (XB, VSS) xb;

    analog begin
        V(xa) <+ beta1 * V(Y1, VSS) - beta2 * V(Y2, VSS) + beta3 * V(Y3, VSS);
        V(xb) <+ -beta1 * V(Y1, VSS) + beta2 * V(Y2, VSS) + beta4 * V(Y4, VSS);

        I(ZAP, VSS) <+ alpha_ap * I(xa);
        I(ZAN, VSS) <+ -alpha_an * I(xa);
        I(ZBP, VSS) <+ alpha_bp * I(xb);
        I(ZBN, VSS) <+ -alpha_bn * I(xb);
        I(ZBPC, VSS) <+ alpha_bpc * I(xb);
        I(ZANC, VSS) <+ -alpha_anc * I(xa);
        I(ZBNC, VSS) <+ -alpha_bnc * I(xb);

        I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;
    end
endmodule
