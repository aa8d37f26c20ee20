.. written by make long (python3 -m model.long) on commit 1fd56de, from the cards that
.. the model bench fitted at each corner and the model's records over 1000 duty cycles

=================  ===================================================================  =====  =======  =======  =======
Parameter          Meaning                                                              Unit   tt       ss_cold  ff_hot
=================  ===================================================================  =====  =======  =======  =======
gain_p             fitted gain of outp at code 8 over 0.92 + 0.01 k                            1        0.9983   0.999
gain_n             fitted gain of outn, as gain_p                                              1        0.9991   0.9991
dead_p             dead zone of outp, on vin                                            mV     0.2776   0.4002   0.2831
dead_n             dead zone of outn, on vin                                            mV     0.2776   0.4002   0.2831
offset_p           outp - sg with no carrier                                            mV     0.02078  0.01997  0.07268
offset_n           sg - outn with no carrier                                            mV     0.07329  0.06619  0.132
tau_pole           pole on vin                                                          ns     81.96    78.55    82.66
tau_front          wake-up lag of the input side                                        ns     219.4    325.4    202.7
tau_output         wake-up lag of the output pair                                       ns     177.6    343.7    173.7
idd_on             supply current, enabled, no carrier                                  uA     167.3    136.3    207.2
idd_off            supply current, en low                                               nA     0.8575   0.5614   44.46
idd_signal         rise of the supply current with the rectified carrier                uA/mV  0.4841   0.4437   0.5404
r_string           tap string at code 8 over 0.92 + 0.01 k, the outputs' resistance     kOhm   10.03    11.08    8.849
long_gain_pct      long record, worst gain error between windows of 50 mVpeak and more  %      -0.2984  -0.3674  -0.4162
long_mean_10mv_mv  long record, worst cycle mean of the 10 mVpeak windows               mV     6.104    5.973    6.14
=================  ===================================================================  =====  =======  =======  =======
