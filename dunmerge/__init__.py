"""dunmerge: 6-bit two-bit-per-cycle SAR ADC on SKY130."""
