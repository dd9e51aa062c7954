# Outer copies sampled an offset

At fast_hot the first cut put both outer thresholds 0.11 LSB outward from middle ± Vr, at step 2 and at step 9 alike, so the error came from sampling and not from the remainder ratio. The top switch kicked the plates by 16 mV when it opened, because s_b rose a whole inverter delay before s fell. The kick coupled through the remainder caps onto the remainder driver outputs, which were still recovering when the plates were isolated. The idle vssa nodes (NMOS, 0.6u) and the idle vref nodes (PMOS, 1u) recovered at different rates, and on the upper and lower copies they sit on opposite sides, so the differential error was mirrored. We made the second inverter of the top switch strong (2u NMOS) so that both halves of each gate open together, and sized Mn of the remainder driver to the Ron of Mp. The copy error fell to 0.009 LSB at fast_hot and 0.011 LSB at slow_cold.
