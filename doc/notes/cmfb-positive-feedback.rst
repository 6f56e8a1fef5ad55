.. ==========================================================================
.. cmfb-positive-feedback.rst  CMFB on the first stage was positive feedback
.. ==========================================================================

CMFB on the first stage was positive feedback
=============================================

Both stages of the Miller OTA invert, so a CMFB that steered the first-stage
loads closed a positive loop. The CMFB now drives the output PMOS loads,
and an internal replica loop sets the first-stage common mode.
