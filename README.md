# pamphasereadout

Readout channel of a thermal-diffusivity temperature sensor on IHP SG13G2.
