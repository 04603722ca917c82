# The band-31 check after the extra count could never fire

The first band_search judged both end bands after the extra count. A test that inverted the band-31
comparison still passed, which showed the check was never reached. The last binary trial always has
bit 0 set, so the extra count can pick band 31 only after a fast trial at 31, whose count is at or
above the target. A slow trial at 31 has no neighbour and ends the search at once.

Band 31 is now judged only in that last binary step, and band 0 only after the extra count. The
directed tests run both ends (bands all slow, bands all fast) and a band 31 just inside the margin.
