module top (a, oe, pad);
    input a;
    input oe;
    inout pad;
    pad u (.A(a), .OE(oe), .PAD(pad));
endmodule
