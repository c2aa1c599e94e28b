# SAE driver: AOI pull-up grouped wrongly

The first SAE driver paired the pull-up pMOS by input position rather than by product term, so with CLK high, SAE_FAST high and SAE_MARGIN low the AOI output had no path to VDD and floated near 0.69 V. SAE then sat at 62 mV while idle and stayed high after the first sense pulse. The offset bench caught it, because its measure of the second SAE edge found nothing. In an AOI22 each parallel pair of the pull-up must hold the complements of one product term, here clk_n with SAE_FAST and CLK with SAE_MARGIN, and the two pairs go in series.
