# Bias start-up: integration error read as a slow start

The first bias_start runs showed the IB_AMP current creeping by about 1 % over 300 ns at ss_cold, so the 1 % start criterion was met only after 102 ns. Every node voltage was constant to six digits. The creep was the trapezoidal rule's decaying error current in the 50 fF wire load, which the series ammeter counts. The bench now uses gear integration, and the start time is 41 ns at every corner.
