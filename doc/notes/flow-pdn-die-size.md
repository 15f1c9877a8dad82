# Flow: power grid on a small die

The sequencer has about ten flip-flops in under 700 um2 of cells, so the first floorplan was a 90 um die with a 50 um core.

## What failed

The stock flow stopped in floorplan, at the power grid (PDN-0185, insufficient width to add straps on TopMetal1).

## Cause

The platform's grid places 2.2 um stripes of TopMetal1 and TopMetal2 at a 75.6 um pitch and a 13.6 um offset from the core edge. The tool needs 40 um of core beyond that offset for one set of stripes, and the core was 49.4 um wide.

## Fix

The die is now 140 um with a 100 um core (DIE_AREA and CORE_AREA in flow/config.mk), which holds the stock grid unchanged. The cells, 777 um2 after buffering, fill 8% of the core, and the flow still runs in about a minute.
