# Valid counter synthesised to asynchronous-load flops

The first valid-wait counter was loaded with a mode-dependent count on reset. Yosys mapped it to flops with an asynchronous load, which the kit's library does not have.

The counter now resets to zero and counts samples up to the mode's wait.
