module pad_top (out, oe_n, pad, in);
    input out;
    input oe_n;
    inout pad;
    output in;
    PAD_CELL pad (.OUT(out), .OE_N(oe_n), .PAD(pad), .IN(in));
endmodule
