.. written by make long (python3 -m model.long) on commit a2a3708, from the cards that
.. the model bench fitted at each corner and the model's records over 1000 duty cycles

=================  ===================================================================  =====  =======  =======  =======
Parameter          Meaning                                                              Unit   tt       ss_cold  ff_hot
=================  ===================================================================  =====  =======  =======  =======
gain_p             fitted gain of outp at code 8 over 0.92 + 0.01 k                            0.9998   0.998    0.9987
gain_n             fitted gain of outn, as gain_p                                              1        0.9988   0.9987
dead_p             dead zone of outp, on vin                                            mV     0.275    0.3984   0.2813
dead_n             dead zone of outn, on vin                                            mV     0.275    0.3984   0.2813
offset_p           outp - sg with no carrier                                            mV     0.01867  0.01528  0.0735
offset_n           sg - outn with no carrier                                            mV     0.07359  0.06648  0.1342
tau_pole           pole on vin                                                          ns     62.7     58.32    65.73
tau_front          wake-up lag of the input side                                        ns     226.2    334.5    203.2
tau_output         wake-up lag of the output pair                                       ns     212.9    369.2    198.7
idd_on             supply current, enabled, no carrier                                  uA     171      139.1    212.1
idd_off            supply current, en low                                               nA     0.9121   0.5636   57.06
idd_signal         rise of the supply current with the rectified carrier                uA/mV  0.4838   0.4435   0.5402
r_string           tap string at code 8 over 0.92 + 0.01 k, the outputs' resistance     kOhm   10.03    11.08    8.849
long_gain_pct      long record, worst gain error between windows of 50 mVpeak and more  %      -0.3012  -0.5036  -0.4159
long_mean_10mv_mv  long record, worst cycle mean of the 10 mVpeak windows               mV     6.105    5.972    6.143
=================  ===================================================================  =====  =======  =======  =======
