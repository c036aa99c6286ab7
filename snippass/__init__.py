"""snip-pass: pass-transistor logic cells (LEAP, CPL) for IHP SG13G2."""
