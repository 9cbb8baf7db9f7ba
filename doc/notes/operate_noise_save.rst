Noise run after a saved transient
=================================

The operate bench first failed at its .noise run with "no data saved for Noise
analysis". The transient before it had restricted the saved vectors to the
input, the output and the supply current, and the save list also applied to the
noise run. The bench now clears the save list (delete all) before .noise.
