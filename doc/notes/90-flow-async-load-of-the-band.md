# 90: synthesis stopped on a band register loaded from BAND during reset

**Seen.** The flow's first run (on a stand-in of cicsom_bandsel with the same ports, while the logic
was being written) stopped in synthesis: yosys's `check -assert` found "an unmapped internal cell of
type $_ALDFFE_PNP_" and the flow ended after 3 s.

**Cause.** The stand-in loaded its band register with BAND's value inside the asynchronous reset
branch (`if (!rst_n) b <= band;`). That is an asynchronous load of a data value, which no flip-flop
of the kit's standard cells does (they reset or set to a constant), so technology mapping leaves it
unmapped.

**Fix.** The register is loaded from BAND synchronously while the reset holds, and BSEL shows BAND
through a multiplexer until the search owns the band bit. The logic as written (rtl/) does the same:
its AUTO flop resets to 0, so `bsel = auto_q ? bnd : band` is BAND at once in reset, and `bnd` is
loaded from BAND's synchroniser by clocked logic. Its first run went through synthesis.
