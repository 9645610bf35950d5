Bench sweeps
============

Two bench faults were met while the benches were written.

The first sp deck swept 0.1 to 60 GHz by decades. Such a sweep lands on whole
decades and stopped short of 60 GHz, and rfmeasure refused it because it did
not reach 60 GHz. The wide sweep is now linear in 100 MHz steps, which also
puts a point at exactly 20 GHz, the edge between the two stability ranges.

A deck that ran an operating point and two .sp analyses before ``noise``
found its noise spectrum in a plot other than ``noise1``, and its figures were
silently absent. The noise benches now run ``noise`` as their only analysis,
so the spectrum is always ``noise1``.
