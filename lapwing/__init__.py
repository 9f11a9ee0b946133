"""Layout primitives and blocks for low-leakage SRAM on SKY130 and IHP SG13G2."""
