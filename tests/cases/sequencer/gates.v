module napwell_sequencer(CLK, RST_N, SLEEP, READY, ARRAY_SLEEP, PERIPH_SLEEP, WL_CLAMP, PRE_FORCE);
  sg13g2_inv_1 _21_ (
    .A(_02_),
    .Y(ARRAY_SLEEP)
  );
  sg13g2_dfrbpq_1 _22_ (
    .CLK(CLK),
    .D(_27_),
    .Q(\state[0] ),
    .RESET_B(reset_n)
  );
  sg13g2_buf_1 _23_ (
    .A(_12_),
    .X(READY)
  );
endmodule
