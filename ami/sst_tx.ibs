| sst_tx.ibs, written by sst_tx/ibis.py (make ibis). Do not edit it by hand.
| Runs: tx_driver in ngspice at tt, slow and fast, de-emphasis setting 0
| Netlist: schematic with the extracted output stage
| Codes: those zqcal finds on the committed replica table of each corner
|   tt    1.20 V   25 C  pu 26  pd 21
|   slow  1.14 V  105 C  pu 52  pd 52
|   fast  1.26 V  -40 C  pu  8  pd  8
| The AMI model applies the de-emphasis taps, so this is the full-swing buffer.
|
[IBIS Ver]      7.1
[File Name]     sst_tx.ibs
| Revision 1.x: data from simulation only, not yet correlated with silicon
[File Rev]      1.0
[Date]          2026-12-24
[Source]        Transistor-level ngspice runs of tx_driver in IHP SG13G2
[Notes]         txp and txn are the two pads of one differential driver.
Each pad is described by the same single-ended model, and the other pad is
held through 50 ohm to vdd/2 while a pad is characterized.
|
[Component]     sst_tx
[Manufacturer]  kotsel
| The package and the flex are part of the project's channel model.
[Package]
| variable       typ        min        max
R_pkg            0          0          0
L_pkg            0          0          0
C_pkg            0          0          0
|
| A pin name has at most five characters, so vdd_seg is pin vdseg.
[Pin]  signal_name  model_name
txp    txp          sst_tx
txn    txn          sst_tx
vddtx  vddtx        POWER
vdd    vdd          POWER
vdseg  vdd_seg      POWER
vss    vss          GND
|
| vdiff is a receiver threshold, so it does not apply to this output.
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
txp         txn      NA     0ns         NA          NA
|
[Model]         sst_tx
Model_type      Output
Polarity        Non-Inverting
| C_comp is the pad's susceptance at 1.25 GHz from an .ac run, txp held at
| vdd/2 by a source, averaged over the high and the low state. It holds
| the 200 fF of the pad. Its min and max are the smallest and largest of:
|   tt    high  517.3 fF  low  579.5 fF  mean  548.4 fF
|   slow  high  485.3 fF  low  526.4 fF  mean  505.8 fF
|   fast  high  552.9 fF  low  610.0 fF  mean  581.4 fF
| variable       typ        min        max
C_comp          0.5484p    0.5058p    0.5814p
|
[Voltage Range]     1.20  1.14  1.26
[Temperature Range] 25  105  -40
|
| Each I-V table holds the whole pad current of its state, into the pin,
| from a DC sweep of txp. The ESD clamps are not modelled, because they
| are not simulated in this project, so there are no clamp tables.
|
[Pulldown]
| voltage           I(typ)       I(min)       I(max)
  -1.2600e+00  -2.7771e-02  -2.6703e-02  -2.9536e-02
  -1.2000e+00  -2.6352e-02  -2.5394e-02  -2.7949e-02
  -1.1700e+00  -2.5647e-02  -2.4741e-02  -2.7161e-02
  -1.1100e+00  -2.4245e-02  -2.3440e-02  -2.5596e-02
  -1.0500e+00  -2.2855e-02  -2.2145e-02  -2.4049e-02
  -1.0200e+00  -2.2166e-02  -2.1500e-02  -2.3282e-02
  -9.9000e-01  -2.1479e-02  -2.0856e-02  -2.2520e-02
  -9.6000e-01  -2.0797e-02  -2.0214e-02  -2.1764e-02
  -9.3000e-01  -2.0119e-02  -1.9574e-02  -2.1014e-02
  -9.0000e-01  -1.9445e-02  -1.8935e-02  -2.0270e-02
  -8.7000e-01  -1.8775e-02  -1.8298e-02  -1.9532e-02
  -8.4000e-01  -1.8109e-02  -1.7662e-02  -1.8802e-02
  -8.1000e-01  -1.7448e-02  -1.7028e-02  -1.8079e-02
  -7.8000e-01  -1.6790e-02  -1.6393e-02  -1.7363e-02
  -7.5000e-01  -1.6137e-02  -1.5759e-02  -1.6656e-02
  -7.2000e-01  -1.5485e-02  -1.5125e-02  -1.5957e-02
  -6.9000e-01  -1.4834e-02  -1.4490e-02  -1.5267e-02
  -6.3000e-01  -1.3536e-02  -1.3222e-02  -1.3900e-02
  -5.7000e-01  -1.2240e-02  -1.1954e-02  -1.2548e-02
  -5.1000e-01  -1.0947e-02  -1.0686e-02  -1.1210e-02
  -4.2000e-01  -9.0070e-03  -8.7855e-03  -9.2173e-03
  -2.4000e-01  -5.1258e-03  -4.9929e-03  -5.2452e-03
  -1.5000e-01  -3.1911e-03  -3.1072e-03  -3.2658e-03
  -6.0000e-02  -1.2691e-03  -1.2358e-03  -1.2990e-03
   0.0000e+00  -8.4934e-09  -2.9522e-08  -4.8260e-09
   6.0000e-02   1.2547e-03   1.2226e-03   1.2842e-03
   9.0000e-02   1.8752e-03   1.8279e-03   1.9192e-03
   1.2000e-01   2.4902e-03   2.4285e-03   2.5486e-03
   1.5000e-01   3.0992e-03   3.0239e-03   3.1718e-03
   1.8000e-01   3.7014e-03   3.6136e-03   3.7879e-03
   2.1000e-01   4.2961e-03   4.1970e-03   4.3965e-03
   2.4000e-01   4.8827e-03   4.7736e-03   4.9966e-03
   2.7000e-01   5.4605e-03   5.3429e-03   5.5877e-03
   3.0000e-01   6.0286e-03   5.9042e-03   6.1689e-03
   3.3000e-01   6.5864e-03   6.4570e-03   6.7450e-03
   3.6000e-01   7.1332e-03   7.0007e-03   7.3050e-03
   3.9000e-01   7.6681e-03   7.5345e-03   7.8529e-03
   4.2000e-01   8.1904e-03   8.0580e-03   8.3880e-03
   4.5000e-01   8.6994e-03   8.5704e-03   8.9099e-03
   4.8000e-01   9.1944e-03   9.0712e-03   9.4177e-03
   5.1000e-01   9.6746e-03   9.5595e-03   9.9109e-03
   5.4000e-01   1.0140e-02   1.0035e-02   1.0389e-02
   5.7000e-01   1.0588e-02   1.0496e-02   1.0851e-02
   6.0000e-01   1.1021e-02   1.0943e-02   1.1298e-02
   6.3000e-01   1.1436e-02   1.1375e-02   1.1727e-02
   6.6000e-01   1.1834e-02   1.1792e-02   1.2141e-02
   6.9000e-01   1.2223e-02   1.2191e-02   1.2537e-02
   7.2000e-01   1.2586e-02   1.2583e-02   1.2917e-02
   7.5000e-01   1.2930e-02   1.2949e-02   1.3280e-02
   7.8000e-01   1.3257e-02   1.3297e-02   1.3627e-02
   8.1000e-01   1.3567e-02   1.3627e-02   1.3958e-02
   8.4000e-01   1.3860e-02   1.3939e-02   1.4274e-02
   8.7000e-01   1.4137e-02   1.4234e-02   1.4575e-02
   9.0000e-01   1.4399e-02   1.4511e-02   1.4862e-02
   9.3000e-01   1.4647e-02   1.4771e-02   1.5136e-02
   9.6000e-01   1.4882e-02   1.5016e-02   1.5398e-02
   9.9000e-01   1.5105e-02   1.5246e-02   1.5649e-02
   1.0200e+00   1.5318e-02   1.5462e-02   1.5889e-02
   1.0500e+00   1.5520e-02   1.5666e-02   1.6120e-02
   1.0800e+00   1.5714e-02   1.5857e-02   1.6342e-02
   1.1100e+00   1.5900e-02   1.6039e-02   1.6556e-02
   1.1400e+00   1.6079e-02   1.6210e-02   1.6762e-02
   1.1700e+00   1.6251e-02   1.6373e-02   1.6962e-02
   1.2000e+00   1.6418e-02   1.6528e-02   1.7157e-02
   1.2300e+00   1.6580e-02   1.6676e-02   1.7345e-02
   1.2600e+00   1.6737e-02   1.6817e-02   1.7529e-02
   1.2900e+00   1.6890e-02   1.6952e-02   1.7709e-02
   1.3200e+00   1.7039e-02   1.7081e-02   1.7884e-02
   1.3800e+00   1.7326e-02   1.7321e-02   1.8223e-02
   1.4100e+00   1.7464e-02   1.7435e-02   1.8388e-02
   1.4400e+00   1.7600e-02   1.7544e-02   1.8550e-02
   1.4700e+00   1.7733e-02   1.7649e-02   1.8707e-02
   1.5300e+00   1.7991e-02   1.7847e-02   1.9018e-02
   1.5600e+00   1.8116e-02   1.7940e-02   1.9170e-02
   1.6200e+00   1.8358e-02   1.8116e-02   1.9466e-02
   1.6500e+00   1.8476e-02   1.8200e-02   1.9612e-02
   1.7100e+00   1.8705e-02   1.8357e-02   1.9897e-02
   1.8000e+00   1.9030e-02   1.8576e-02   2.0312e-02
   1.8900e+00   1.9349e-02   1.8792e-02   2.0716e-02
   1.9200e+00   1.9464e-02   1.8872e-02   2.0855e-02
   1.9500e+00   1.9591e-02   1.8960e-02   2.1003e-02
   1.9800e+00   1.9734e-02   1.9059e-02   2.1167e-02
   2.0100e+00   1.9907e-02   1.9177e-02   2.1355e-02
   2.0400e+00   2.0121e-02   1.9324e-02   2.1588e-02
   2.0700e+00   2.0379e-02   1.9505e-02   2.1878e-02
   2.1000e+00   2.0678e-02   1.9721e-02   2.2225e-02
   2.1300e+00   2.1016e-02   1.9971e-02   2.2624e-02
   2.1600e+00   2.1389e-02   2.0253e-02   2.3068e-02
   2.1900e+00   2.1791e-02   2.0566e-02   2.3550e-02
   2.2200e+00   2.2221e-02   2.0906e-02   2.4067e-02
   2.2500e+00   2.2674e-02   2.1271e-02   2.4612e-02
   2.2800e+00   2.3148e-02   2.1658e-02   2.5183e-02
   2.3100e+00   2.3641e-02   2.2065e-02   2.5776e-02
   2.3400e+00   2.4151e-02   2.2490e-02   2.6388e-02
   2.3700e+00   2.4676e-02   2.2932e-02   2.7017e-02
   2.4000e+00   2.5214e-02   2.3389e-02   2.7661e-02
   2.4300e+00   2.5765e-02   2.3859e-02   2.8319e-02
   2.4600e+00   2.6327e-02   2.4343e-02   2.8988e-02
   2.4900e+00   2.6899e-02   2.4839e-02   2.9668e-02
   2.5200e+00   2.7481e-02   2.5347e-02   3.0358e-02
|
| [Pullup] voltage is Vcc - Vpad, each column against its own Vcc
[Pullup]
| voltage           I(typ)       I(min)       I(max)
  -1.2600e+00   2.8399e-02   2.7375e-02   3.0081e-02
  -1.2000e+00   2.6941e-02   2.6010e-02   2.8466e-02
  -1.1400e+00   2.5494e-02   2.4652e-02   2.6870e-02
  -1.0800e+00   2.4060e-02   2.3301e-02   2.5293e-02
  -1.0500e+00   2.3348e-02   2.2627e-02   2.4512e-02
  -1.0200e+00   2.2640e-02   2.1956e-02   2.3737e-02
  -9.9000e-01   2.1935e-02   2.1286e-02   2.2967e-02
  -9.6000e-01   2.1233e-02   2.0618e-02   2.2203e-02
  -9.3000e-01   2.0535e-02   1.9952e-02   2.1444e-02
  -9.0000e-01   1.9840e-02   1.9287e-02   2.0692e-02
  -8.7000e-01   1.9149e-02   1.8624e-02   1.9946e-02
  -8.4000e-01   1.8460e-02   1.7962e-02   1.9206e-02
  -8.1000e-01   1.7776e-02   1.7302e-02   1.8473e-02
  -7.8000e-01   1.7094e-02   1.6642e-02   1.7746e-02
  -7.5000e-01   1.6414e-02   1.5984e-02   1.7026e-02
  -7.2000e-01   1.5736e-02   1.5327e-02   1.6311e-02
  -6.6000e-01   1.4385e-02   1.4016e-02   1.4897e-02
  -6.0000e-01   1.3040e-02   1.2711e-02   1.3494e-02
  -5.1000e-01   1.1037e-02   1.0762e-02   1.1409e-02
  -4.2000e-01   9.0473e-03   8.8257e-03   9.3458e-03
  -3.3000e-01   7.0728e-03   6.9023e-03   7.3010e-03
  -2.4000e-01   5.1150e-03   4.9938e-03   5.2761e-03
  -1.8000e-01   3.8204e-03   3.7310e-03   3.9387e-03
  -1.2000e-01   2.5354e-03   2.4769e-03   2.6126e-03
  -9.0000e-02   1.8970e-03   1.8535e-03   1.9542e-03
  -3.0000e-02   6.2903e-04   6.1482e-04   6.4770e-04
   3.0000e-02  -6.2536e-04  -6.1136e-04  -6.4366e-04
   9.0000e-02  -1.8640e-03  -1.8228e-03  -1.9178e-03
   1.5000e-01  -3.0843e-03  -3.0170e-03  -3.1724e-03
   1.8000e-01  -3.6867e-03  -3.6067e-03  -3.7915e-03
   2.1000e-01  -4.2834e-03  -4.1910e-03  -4.4048e-03
   2.4000e-01  -4.8742e-03  -4.7696e-03  -5.0117e-03
   2.7000e-01  -5.4584e-03  -5.3419e-03  -5.6119e-03
   3.0000e-01  -6.0357e-03  -5.9075e-03  -6.2089e-03
   3.3000e-01  -6.6057e-03  -6.4660e-03  -6.7946e-03
   3.6000e-01  -7.1679e-03  -7.0169e-03  -7.3722e-03
   3.9000e-01  -7.7217e-03  -7.5597e-03  -7.9412e-03
   4.2000e-01  -8.2666e-03  -8.0939e-03  -8.5011e-03
   4.5000e-01  -8.8023e-03  -8.6189e-03  -9.0515e-03
   4.8000e-01  -9.3282e-03  -9.1343e-03  -9.5919e-03
   5.1000e-01  -9.8437e-03  -9.6395e-03  -1.0122e-02
   5.4000e-01  -1.0349e-02  -1.0134e-02  -1.0641e-02
   5.7000e-01  -1.0848e-02  -1.0617e-02  -1.1148e-02
   6.0000e-01  -1.1330e-02  -1.1089e-02  -1.1645e-02
   6.3000e-01  -1.1800e-02  -1.1549e-02  -1.2129e-02
   6.6000e-01  -1.2258e-02  -1.1996e-02  -1.2600e-02
   6.9000e-01  -1.2704e-02  -1.2430e-02  -1.3060e-02
   7.2000e-01  -1.3136e-02  -1.2851e-02  -1.3507e-02
   7.5000e-01  -1.3556e-02  -1.3259e-02  -1.3941e-02
   7.8000e-01  -1.3962e-02  -1.3653e-02  -1.4362e-02
   8.1000e-01  -1.4356e-02  -1.4034e-02  -1.4770e-02
   8.4000e-01  -1.4737e-02  -1.4407e-02  -1.5167e-02
   8.7000e-01  -1.5105e-02  -1.4761e-02  -1.5550e-02
   9.0000e-01  -1.5460e-02  -1.5102e-02  -1.5922e-02
   9.3000e-01  -1.5803e-02  -1.5429e-02  -1.6281e-02
   9.6000e-01  -1.6135e-02  -1.5744e-02  -1.6629e-02
   9.9000e-01  -1.6455e-02  -1.6047e-02  -1.6966e-02
   1.0200e+00  -1.6763e-02  -1.6339e-02  -1.7292e-02
   1.0500e+00  -1.7061e-02  -1.6619e-02  -1.7608e-02
   1.0800e+00  -1.7350e-02  -1.6889e-02  -1.7914e-02
   1.1100e+00  -1.7628e-02  -1.7149e-02  -1.8211e-02
   1.1400e+00  -1.7898e-02  -1.7399e-02  -1.8499e-02
   1.1700e+00  -1.8159e-02  -1.7637e-02  -1.8778e-02
   1.2000e+00  -1.8411e-02  -1.7874e-02  -1.9050e-02
   1.2300e+00  -1.8657e-02  -1.8099e-02  -1.9314e-02
   1.2600e+00  -1.8895e-02  -1.8318e-02  -1.9571e-02
   1.2900e+00  -1.9127e-02  -1.8529e-02  -1.9822e-02
   1.3200e+00  -1.9353e-02  -1.8734e-02  -2.0066e-02
   1.3500e+00  -1.9573e-02  -1.8934e-02  -2.0305e-02
   1.3800e+00  -1.9788e-02  -1.9128e-02  -2.0539e-02
   1.4400e+00  -2.0203e-02  -1.9499e-02  -2.0991e-02
   1.5000e+00  -2.0600e-02  -1.9855e-02  -2.1427e-02
   1.5300e+00  -2.0793e-02  -2.0027e-02  -2.1639e-02
   1.5900e+00  -2.1170e-02  -2.0360e-02  -2.2051e-02
   1.6200e+00  -2.1353e-02  -2.0521e-02  -2.2254e-02
   1.6800e+00  -2.1712e-02  -2.0835e-02  -2.2650e-02
   1.7400e+00  -2.2060e-02  -2.1137e-02  -2.3036e-02
   1.8000e+00  -2.2400e-02  -2.1429e-02  -2.3414e-02
   1.8600e+00  -2.2731e-02  -2.1713e-02  -2.3784e-02
   1.9200e+00  -2.3058e-02  -2.1995e-02  -2.4148e-02
   1.9500e+00  -2.3222e-02  -2.2141e-02  -2.4330e-02
   1.9800e+00  -2.3392e-02  -2.2295e-02  -2.4514e-02
   2.0100e+00  -2.3573e-02  -2.2458e-02  -2.4709e-02
   2.0400e+00  -2.3772e-02  -2.2633e-02  -2.4926e-02
   2.0700e+00  -2.3993e-02  -2.2828e-02  -2.5175e-02
   2.1000e+00  -2.4240e-02  -2.3048e-02  -2.5461e-02
   2.1300e+00  -2.4528e-02  -2.3295e-02  -2.5784e-02
   2.1600e+00  -2.4854e-02  -2.3569e-02  -2.6160e-02
   2.1900e+00  -2.5217e-02  -2.3867e-02  -2.6585e-02
   2.2200e+00  -2.5612e-02  -2.4189e-02  -2.7052e-02
   2.2500e+00  -2.6036e-02  -2.4531e-02  -2.7556e-02
   2.2800e+00  -2.6485e-02  -2.4892e-02  -2.8092e-02
   2.3100e+00  -2.6956e-02  -2.5270e-02  -2.8655e-02
   2.3400e+00  -2.7446e-02  -2.5664e-02  -2.9241e-02
   2.3700e+00  -2.7953e-02  -2.6072e-02  -2.9848e-02
   2.4000e+00  -2.8476e-02  -2.6494e-02  -3.0474e-02
   2.4300e+00  -2.9013e-02  -2.6928e-02  -3.1116e-02
   2.4600e+00  -2.9561e-02  -2.7374e-02  -3.1773e-02
   2.4900e+00  -3.0121e-02  -2.7830e-02  -3.2443e-02
   2.5200e+00  -3.0691e-02  -2.8295e-02  -3.3125e-02
|
| 20 to 80% of the edges into 50 ohm to the opposite rail
[Ramp]
| variable       typ              min              max
dV/dt_r    0.3487/65.06p  0.3289/71.13p  0.3700/59.68p
dV/dt_f    0.3426/83.84p  0.3265/117.25p  0.3624/71.62p
R_load = 50
|
[Rising Waveform]
R_fixture = 50
V_fixture = 0.00
V_fixture_min = 0.00
V_fixture_max = 0.00
| time              V(typ)       V(min)       V(max)
   0.0000e+00   2.0681e-07   7.2887e-07   1.1618e-07
   2.8541e-10   6.8757e-07   7.1986e-07  -1.1837e-05
   3.0541e-10   7.7918e-07   7.2900e-07   1.2171e-04
   3.2541e-10   1.8788e-08   7.2932e-07   6.2917e-04
   3.4541e-10  -4.3680e-06   7.3472e-07   2.6496e-06
   3.6541e-10  -1.2910e-05   7.7801e-07  -9.5843e-03
   3.7840e-10  -1.6523e-05   8.4600e-07  -2.0689e-02
   3.8000e-10  -1.6796e-05   8.5658e-07  -2.1903e-02
   3.8136e-10  -1.6432e-05   8.7024e-07  -2.2467e-02
   3.8408e-10  -1.5553e-05   8.9938e-07  -2.2665e-02
   3.8952e-10  -1.3358e-05   9.6450e-07  -1.5171e-02
   3.9808e-10  -8.8642e-06   1.0657e-06   2.5030e-02
   4.0804e-10  -2.6747e-06   1.1757e-06   1.0955e-01
   4.1704e-10   9.2409e-06   1.2332e-06   2.0072e-01
   4.2000e-10   1.3741e-05   1.2483e-06   2.3039e-01
   4.2163e-10   1.8185e-05   1.2471e-06   2.4597e-01
   4.2490e-10   2.8871e-05   1.2389e-06   2.7610e-01
   4.3144e-10   6.6752e-05   1.1966e-06   3.2972e-01
   4.3400e-10   8.2840e-05   1.1782e-06   3.4558e-01
   4.4452e-10   2.4527e-04   1.0649e-06   4.1078e-01
   4.5000e-10   3.2993e-04   1.0059e-06   4.3092e-01
   4.6452e-10   6.5937e-04   6.7914e-07   4.8426e-01
   4.7000e-10   7.8376e-04   5.5578e-07   4.9516e-01
   4.8424e-10   5.9460e-04  -1.0460e-06   5.2347e-01
   4.9000e-10   5.1816e-04  -1.6933e-06   5.3088e-01
   5.0424e-10  -2.5799e-03  -5.7995e-06   5.4922e-01
   5.1000e-10  -3.8318e-03  -7.4587e-06   5.5442e-01
   5.2424e-10  -1.2322e-02  -1.1064e-05   5.6727e-01
   5.2680e-10  -1.3844e-02  -1.1710e-05   5.6894e-01
   5.4427e-10  -2.3403e-02  -1.1334e-05   5.8031e-01
   5.5777e-10  -1.3118e-02  -8.8483e-06   5.8676e-01
   5.6424e-10   7.8860e-03  -7.1745e-06   5.8985e-01
   5.6964e-10   2.5391e-02  -5.7796e-06   5.9174e-01
   5.8215e-10   1.0100e-01  -3.1844e-06   5.9613e-01
   5.8424e-10   1.1725e-01  -2.7542e-06   5.9687e-01
   5.9393e-10   1.9260e-01   8.0286e-07   5.9938e-01
   6.0424e-10   2.7098e-01   7.0256e-06   6.0205e-01
   6.0686e-10   2.9088e-01   8.6052e-06   6.0255e-01
   6.2241e-10   3.8191e-01   4.2971e-05   6.0552e-01
   6.2424e-10   3.8862e-01   4.7773e-05   6.0587e-01
   6.3000e-10   4.0968e-01   6.2835e-05   6.0668e-01
   6.3953e-10   4.4455e-01   1.3179e-04   6.0803e-01
   6.4424e-10   4.5449e-01   1.6590e-04   6.0870e-01
   6.5000e-10   4.6663e-01   2.0755e-04   6.0930e-01
   6.5953e-10   4.8672e-01   3.2041e-04   6.1029e-01
   6.6424e-10   4.9288e-01   3.7625e-04   6.1078e-01
   6.7953e-10   5.1288e-01   5.5292e-04   6.1196e-01
   6.8424e-10   5.1716e-01   6.0660e-04   6.1233e-01
   6.9000e-10   5.2237e-01   6.7213e-04   6.1265e-01
   6.9953e-10   5.3101e-01   5.8291e-04   6.1320e-01
   7.0424e-10   5.3409e-01   5.3877e-04   6.1346e-01
   7.1000e-10   5.3786e-01   4.8487e-04   6.1371e-01
   7.1953e-10   5.4409e-01  -4.4872e-04   6.1411e-01
   7.2424e-10   5.4634e-01  -9.1055e-04   6.1431e-01
   7.3000e-10   5.4909e-01  -1.4744e-03   6.1448e-01
   7.3953e-10   5.5365e-01  -3.9374e-03   6.1478e-01
   7.4424e-10   5.5532e-01  -5.1558e-03   6.1493e-01
   7.5000e-10   5.5735e-01  -6.6434e-03   6.1506e-01
   7.5953e-10   5.6071e-01  -9.9552e-03   6.1528e-01
   7.7000e-10   5.6344e-01  -1.3594e-02   6.1548e-01
   7.7953e-10   5.6593e-01  -1.3404e-02   6.1564e-01
   7.9000e-10   5.6796e-01  -1.3196e-02   6.1579e-01
   7.9953e-10   5.6981e-01  -3.2295e-03   6.1591e-01
   8.0558e-10   5.7068e-01   3.0943e-03   6.1599e-01
   8.1953e-10   5.7269e-01   2.8897e-02   6.1612e-01
   8.2204e-10   5.7296e-01   3.3545e-02   6.1614e-01
   8.3955e-10   5.7483e-01   7.2947e-02   6.1626e-01
   8.5676e-10   5.7621e-01   1.3490e-01   6.1636e-01
   8.5953e-10   5.7643e-01   1.5070e-01   6.1637e-01
   8.7405e-10   5.7729e-01   2.3359e-01   6.1643e-01
   8.7953e-10   5.7762e-01   2.6618e-01   6.1645e-01
   8.9068e-10   5.7811e-01   3.3245e-01   6.1649e-01
   8.9953e-10   5.7850e-01   3.7022e-01   6.1651e-01
   9.0605e-10   5.7872e-01   3.9806e-01   6.1653e-01
   9.1953e-10   5.7916e-01   4.3483e-01   6.1655e-01
   9.2272e-10   5.7924e-01   4.4354e-01   6.1656e-01
   9.4272e-10   5.7971e-01   4.7623e-01   6.1659e-01
   9.6272e-10   5.8007e-01   4.9621e-01   6.1661e-01
   9.8272e-10   5.8033e-01   5.0997e-01   6.1663e-01
   1.0027e-09   5.8052e-01   5.1980e-01   6.1664e-01
   1.0227e-09   5.8067e-01   5.2701e-01   6.1665e-01
   1.0427e-09   5.8078e-01   5.3233e-01   6.1666e-01
   1.0627e-09   5.8086e-01   5.3630e-01   6.1666e-01
   1.0827e-09   5.8092e-01   5.3926e-01   6.1667e-01
   1.1027e-09   5.8096e-01   5.4147e-01   6.1667e-01
   1.1227e-09   5.8100e-01   5.4312e-01   6.1667e-01
   1.1427e-09   5.8102e-01   5.4437e-01   6.1667e-01
   1.1627e-09   5.8104e-01   5.4530e-01   6.1667e-01
   1.1827e-09   5.8105e-01   5.4600e-01   6.1667e-01
   1.2027e-09   5.8106e-01   5.4653e-01   6.1668e-01
   1.2227e-09   5.8107e-01   5.4692e-01   6.1668e-01
   1.2427e-09   5.8108e-01   5.4722e-01   6.1668e-01
   1.2627e-09   5.8108e-01   5.4744e-01   6.1668e-01
   1.2827e-09   5.8108e-01   5.4761e-01   6.1668e-01
   1.3227e-09   5.8109e-01   5.4783e-01   6.1668e-01
   1.3427e-09   5.8109e-01   5.4791e-01   6.1668e-01
   1.3827e-09   5.8109e-01   5.4800e-01   6.1668e-01
   1.4427e-09   5.8109e-01   5.4807e-01   6.1668e-01
   1.5427e-09   5.8109e-01   5.4811e-01   6.1668e-01
   2.1000e-09   5.8109e-01   5.4812e-01   6.1668e-01
|
[Falling Waveform]
R_fixture = 50
V_fixture = 0.00
V_fixture_min = 0.00
V_fixture_max = 0.00
| time              V(typ)       V(min)       V(max)
   0.0000e+00   5.8109e-01   5.4812e-01   6.1668e-01
   2.2541e-10   5.8109e-01   5.4812e-01   6.1668e-01
   2.4541e-10   5.8109e-01   5.4812e-01   6.1667e-01
   2.6541e-10   5.8109e-01   5.4812e-01   6.1663e-01
   2.8541e-10   5.8110e-01   5.4812e-01   6.1656e-01
   3.0541e-10   5.8110e-01   5.4812e-01   6.1671e-01
   3.2541e-10   5.8110e-01   5.4812e-01   6.1741e-01
   3.4541e-10   5.8108e-01   5.4812e-01   6.1293e-01
   3.6541e-10   5.8105e-01   5.4812e-01   5.9106e-01
   3.7852e-10   5.8102e-01   5.4813e-01   5.5942e-01
   3.8000e-10   5.8102e-01   5.4813e-01   5.5455e-01
   3.8137e-10   5.8102e-01   5.4813e-01   5.4930e-01
   3.8410e-10   5.8101e-01   5.4813e-01   5.3758e-01
   3.8957e-10   5.8100e-01   5.4813e-01   5.0614e-01
   3.9799e-10   5.8099e-01   5.4813e-01   4.4118e-01
   4.0924e-10   5.8099e-01   5.4813e-01   3.4419e-01
   4.1948e-10   5.8099e-01   5.4813e-01   2.6076e-01
   4.2000e-10   5.8099e-01   5.4813e-01   2.5676e-01
   4.2104e-10   5.8099e-01   5.4813e-01   2.4884e-01
   4.2311e-10   5.8100e-01   5.4813e-01   2.3317e-01
   4.2600e-10   5.8101e-01   5.4813e-01   2.1222e-01
   4.2726e-10   5.8103e-01   5.4813e-01   2.0309e-01
   4.3400e-10   5.8110e-01   5.4813e-01   1.6081e-01
   4.3555e-10   5.8115e-01   5.4813e-01   1.5106e-01
   4.5000e-10   5.8158e-01   5.4813e-01   9.3327e-02
   4.5215e-10   5.8168e-01   5.4813e-01   8.4748e-02
   4.7000e-10   5.8250e-01   5.4812e-01   5.3314e-02
   4.7215e-10   5.8230e-01   5.4812e-01   4.9535e-02
   4.9000e-10   5.8064e-01   5.4811e-01   3.3531e-02
   4.9058e-10   5.8021e-01   5.4811e-01   3.3014e-02
   5.0860e-10   5.6683e-01   5.4809e-01   2.2436e-02
   5.1000e-10   5.6579e-01   5.4809e-01   2.1913e-02
   5.2689e-10   5.4112e-01   5.4807e-01   1.5623e-02
   5.2860e-10   5.3754e-01   5.4807e-01   1.4988e-02
   5.4456e-10   5.0401e-01   5.4805e-01   1.1023e-02
   5.4860e-10   4.8875e-01   5.4805e-01   1.0022e-02
   5.6216e-10   4.3737e-01   5.4804e-01   7.8295e-03
   5.6860e-10   3.9941e-01   5.4804e-01   6.7897e-03
   5.7499e-10   3.6166e-01   5.4804e-01   6.0823e-03
   5.8843e-10   2.7138e-01   5.4805e-01   4.5970e-03
   5.8860e-10   2.7040e-01   5.4805e-01   4.5787e-03
   6.0298e-10   1.8483e-01   5.4809e-01   3.5263e-03
   6.0860e-10   1.5983e-01   5.4811e-01   3.1153e-03
   6.1000e-10   1.5358e-01   5.4811e-01   3.0445e-03
   6.1845e-10   1.1599e-01   5.4821e-01   2.6185e-03
   6.2860e-10   8.7989e-02   5.4833e-01   2.1067e-03
   6.3000e-10   8.4115e-02   5.4834e-01   2.0595e-03
   6.3845e-10   6.0809e-02   5.4856e-01   1.7761e-03
   6.4860e-10   4.7495e-02   5.4883e-01   1.4355e-03
   6.5000e-10   4.5653e-02   5.4886e-01   1.4029e-03
   6.5766e-10   3.5609e-02   5.4918e-01   1.2253e-03
   6.6860e-10   2.8532e-02   5.4964e-01   9.7158e-04
   6.7000e-10   2.7624e-02   5.4970e-01   9.4988e-04
   6.7766e-10   2.2671e-02   5.4985e-01   8.3157e-04
   6.8860e-10   1.8349e-02   5.5006e-01   6.6252e-04
   6.9000e-10   1.7794e-02   5.5009e-01   6.4750e-04
   6.9766e-10   1.4768e-02   5.4862e-01   5.6557e-04
   7.1000e-10   1.1776e-02   5.4624e-01   4.3851e-04
   7.1766e-10   9.9196e-03   5.4076e-01   3.8398e-04
   7.3000e-10   7.9289e-03   5.3192e-01   2.9912e-04
   7.3766e-10   6.6941e-03   5.2294e-01   2.6126e-04
   7.5000e-10   5.3846e-03   5.0845e-01   2.0256e-04
   7.5766e-10   4.5724e-03   4.9816e-01   1.7742e-04
   7.7000e-10   3.6758e-03   4.8157e-01   1.3827e-04
   7.7766e-10   3.1197e-03   4.6839e-01   1.2066e-04
   7.9000e-10   2.5165e-03   4.4714e-01   9.3829e-05
   7.9766e-10   2.1423e-03   4.2863e-01   8.2102e-05
   8.0695e-10   1.8290e-03   4.0616e-01   6.7873e-05
   8.1766e-10   1.4677e-03   3.6856e-01   5.5303e-05
   8.2433e-10   1.3149e-03   3.4514e-01   4.8530e-05
   8.3766e-10   1.0096e-03   2.8219e-01   3.7672e-05
   8.4236e-10   9.3508e-04   2.5996e-01   3.4763e-05
   8.5807e-10   6.8854e-04   1.8559e-01   2.5361e-05
   8.7351e-10   5.2161e-04   1.3115e-01   1.9060e-05
   8.7766e-10   4.7683e-04   1.2095e-01   1.7497e-05
   8.8730e-10   4.0497e-04   9.7207e-02   1.4727e-05
   8.9766e-10   3.2779e-04   7.8215e-02   1.1858e-05
   9.0296e-10   3.0065e-04   6.8488e-02   1.0864e-05
   9.1931e-10   2.1966e-04   4.7217e-02   7.9447e-06
   9.3931e-10   1.5124e-04   2.9543e-02   5.3976e-06
   9.5931e-10   1.0390e-04   1.8003e-02   3.7445e-06
   9.7931e-10   7.2165e-05   1.1094e-02   2.5551e-06
   9.9931e-10   4.9966e-05   7.1159e-03   1.7998e-06
   1.0193e-09   3.4497e-05   4.6322e-03   1.2413e-06
   1.0393e-09   2.3751e-05   3.0865e-03   8.9846e-07
   1.0593e-09   1.6458e-05   2.0821e-03   6.3423e-07
   1.0793e-09   1.1345e-05   1.4243e-03   4.8025e-07
   1.0993e-09   7.9167e-06   9.7904e-04   3.5393e-07
   1.1193e-09   5.4730e-06   6.7800e-04   2.8585e-07
   1.1393e-09   3.8698e-06   4.7001e-04   2.2468e-07
   1.1593e-09   2.6932e-06   3.2734e-04   1.9524e-07
   1.1793e-09   1.9514e-06   2.2786e-04   1.6523e-07
   1.1993e-09   1.3773e-06   1.5919e-04   1.5284e-07
   1.2193e-09   1.0413e-06   1.1111e-04   1.3802e-07
   1.2393e-09   7.5452e-07   7.7838e-05   1.3287e-07
   1.2593e-09   6.0908e-07   5.4481e-05   1.2565e-07
   1.2793e-09   4.5985e-07   3.8306e-05   1.2337e-07
   1.3193e-09   3.2073e-07   1.9055e-05   1.1879e-07
   1.4193e-09   2.3599e-07   3.7803e-06   1.1630e-07
   2.1000e-09   2.1015e-07   7.3970e-07   1.1611e-07
|
[Rising Waveform]
R_fixture = 50
V_fixture = 1.20
V_fixture_min = 1.14
V_fixture_max = 1.26
| time              V(typ)       V(min)       V(max)
   0.0000e+00   6.2882e-01   5.9579e-01   6.5596e-01
   3.4000e-11   6.2886e-01   5.9581e-01   6.5600e-01
   9.0000e-11   6.2890e-01   5.9584e-01   6.5603e-01
   1.6541e-10   6.2892e-01   5.9586e-01   6.5605e-01
   2.4541e-10   6.2892e-01   5.9586e-01   6.5605e-01
   2.6541e-10   6.2892e-01   5.9586e-01   6.5609e-01
   2.8541e-10   6.2892e-01   5.9586e-01   6.5619e-01
   3.0541e-10   6.2892e-01   5.9586e-01   6.5614e-01
   3.2541e-10   6.2892e-01   5.9586e-01   6.5492e-01
   3.4541e-10   6.2892e-01   5.9586e-01   6.5257e-01
   3.6541e-10   6.2894e-01   5.9586e-01   6.6791e-01
   3.7840e-10   6.2897e-01   5.9586e-01   7.1426e-01
   3.8000e-10   6.2897e-01   5.9586e-01   7.2350e-01
   3.8136e-10   6.2898e-01   5.9586e-01   7.3229e-01
   3.8408e-10   6.2899e-01   5.9586e-01   7.5085e-01
   3.8952e-10   6.2901e-01   5.9586e-01   7.9291e-01
   3.9733e-10   6.2903e-01   5.9586e-01   8.6218e-01
   4.0850e-10   6.2906e-01   5.9586e-01   9.6994e-01
   4.1859e-10   6.2908e-01   5.9586e-01   1.0581e+00
   4.2000e-10   6.2909e-01   5.9586e-01   1.0685e+00
   4.2190e-10   6.2909e-01   5.9586e-01   1.0810e+00
   4.2571e-10   6.2909e-01   5.9586e-01   1.1038e+00
   4.3333e-10   6.2910e-01   5.9586e-01   1.1389e+00
   4.3400e-10   6.2910e-01   5.9586e-01   1.1408e+00
   4.4856e-10   6.2898e-01   5.9586e-01   1.1823e+00
   4.5000e-10   6.2897e-01   5.9586e-01   1.1844e+00
   4.6856e-10   6.2798e-01   5.9586e-01   1.2119e+00
   4.7000e-10   6.2791e-01   5.9586e-01   1.2131e+00
   4.8726e-10   6.2572e-01   5.9586e-01   1.2278e+00
   4.9000e-10   6.2538e-01   5.9586e-01   1.2292e+00
   5.0726e-10   6.2446e-01   5.9586e-01   1.2386e+00
   5.1000e-10   6.2431e-01   5.9586e-01   1.2396e+00
   5.2680e-10   6.3572e-01   5.9587e-01   1.2454e+00
   5.2726e-10   6.3697e-01   5.9587e-01   1.2456e+00
   5.4427e-10   6.8327e-01   5.9589e-01   1.2496e+00
   5.4726e-10   7.0061e-01   5.9590e-01   1.2502e+00
   5.6166e-10   7.8413e-01   5.9592e-01   1.2525e+00
   5.6726e-10   8.2764e-01   5.9593e-01   1.2534e+00
   5.7480e-10   8.8634e-01   5.9594e-01   1.2542e+00
   5.8726e-10   9.8113e-01   5.9595e-01   1.2555e+00
   5.8821e-10   9.8836e-01   5.9595e-01   1.2556e+00
   6.0383e-10   1.0765e+00   5.9596e-01   1.2567e+00
   6.0726e-10   1.0868e+00   5.9596e-01   1.2569e+00
   6.1940e-10   1.1234e+00   5.9596e-01   1.2575e+00
   6.2726e-10   1.1349e+00   5.9597e-01   1.2579e+00
   6.3940e-10   1.1527e+00   5.9596e-01   1.2583e+00
   6.4726e-10   1.1592e+00   5.9595e-01   1.2586e+00
   6.5000e-10   1.1615e+00   5.9595e-01   1.2586e+00
   6.5940e-10   1.1693e+00   5.9588e-01   1.2588e+00
   6.6726e-10   1.1733e+00   5.9582e-01   1.2590e+00
   6.7000e-10   1.1747e+00   5.9580e-01   1.2591e+00
   6.7940e-10   1.1794e+00   5.9557e-01   1.2592e+00
   6.8726e-10   1.1821e+00   5.9539e-01   1.2593e+00
   6.9000e-10   1.1830e+00   5.9532e-01   1.2594e+00
   6.9940e-10   1.1862e+00   5.9486e-01   1.2595e+00
   7.0726e-10   1.1879e+00   5.9448e-01   1.2595e+00
   7.1000e-10   1.1885e+00   5.9434e-01   1.2596e+00
   7.1940e-10   1.1906e+00   5.9358e-01   1.2596e+00
   7.3000e-10   1.1922e+00   5.9273e-01   1.2597e+00
   7.3940e-10   1.1936e+00   5.9267e-01   1.2597e+00
   7.5000e-10   1.1946e+00   5.9260e-01   1.2598e+00
   7.5940e-10   1.1956e+00   5.9661e-01   1.2598e+00
   7.7000e-10   1.1963e+00   6.0113e-01   1.2599e+00
   7.7940e-10   1.1970e+00   6.1380e-01   1.2599e+00
   7.9000e-10   1.1975e+00   6.2808e-01   1.2599e+00
   7.9940e-10   1.1979e+00   6.5088e-01   1.2599e+00
   8.0894e-10   1.1982e+00   6.7401e-01   1.2599e+00
   8.1940e-10   1.1986e+00   7.1108e-01   1.2599e+00
   8.2647e-10   1.1987e+00   7.3614e-01   1.2600e+00
   8.3940e-10   1.1990e+00   8.0367e-01   1.2600e+00
   8.4551e-10   1.1991e+00   8.3561e-01   1.2600e+00
   8.5940e-10   1.1993e+00   9.2742e-01   1.2600e+00
   8.6091e-10   1.1993e+00   9.3740e-01   1.2600e+00
   8.7550e-10   1.1995e+00   1.0232e+00   1.2600e+00
   8.7940e-10   1.1995e+00   1.0368e+00   1.2600e+00
   8.8924e-10   1.1996e+00   1.0713e+00   1.2600e+00
   8.9940e-10   1.1997e+00   1.0876e+00   1.2600e+00
   9.0428e-10   1.1997e+00   1.0954e+00   1.2600e+00
   9.2245e-10   1.1998e+00   1.1106e+00   1.2600e+00
   9.4245e-10   1.1999e+00   1.1209e+00   1.2600e+00
   9.6245e-10   1.1999e+00   1.1270e+00   1.2600e+00
   9.8245e-10   1.1999e+00   1.1312e+00   1.2600e+00
   1.0024e-09   1.1999e+00   1.1339e+00   1.2600e+00
   1.0224e-09   1.2000e+00   1.1358e+00   1.2600e+00
   1.0424e-09   1.2000e+00   1.1371e+00   1.2600e+00
   1.0624e-09   1.2000e+00   1.1380e+00   1.2600e+00
   1.0824e-09   1.2000e+00   1.1386e+00   1.2600e+00
   1.1024e-09   1.2000e+00   1.1390e+00   1.2600e+00
   1.1224e-09   1.2000e+00   1.1393e+00   1.2600e+00
   1.1424e-09   1.2000e+00   1.1395e+00   1.2600e+00
   1.1624e-09   1.2000e+00   1.1397e+00   1.2600e+00
   1.1824e-09   1.2000e+00   1.1398e+00   1.2600e+00
   1.2024e-09   1.2000e+00   1.1398e+00   1.2600e+00
   1.2224e-09   1.2000e+00   1.1399e+00   1.2600e+00
   1.2424e-09   1.2000e+00   1.1399e+00   1.2600e+00
   1.2624e-09   1.2000e+00   1.1399e+00   1.2600e+00
   1.2824e-09   1.2000e+00   1.1400e+00   1.2600e+00
   1.3224e-09   1.2000e+00   1.1400e+00   1.2600e+00
   1.4224e-09   1.2000e+00   1.1400e+00   1.2600e+00
   2.1000e-09   1.2000e+00   1.1400e+00   1.2600e+00
|
[Falling Waveform]
R_fixture = 50
V_fixture = 1.20
V_fixture_min = 1.14
V_fixture_max = 1.26
| time              V(typ)       V(min)       V(max)
   0.0000e+00   1.2000e+00   1.1400e+00   1.2600e+00
   2.6541e-10   1.2000e+00   1.1400e+00   1.2600e+00
   2.8541e-10   1.2000e+00   1.1400e+00   1.2600e+00
   3.2541e-10   1.2000e+00   1.1400e+00   1.2597e+00
   3.4541e-10   1.2000e+00   1.1400e+00   1.2629e+00
   3.6541e-10   1.2000e+00   1.1400e+00   1.2707e+00
   3.7825e-10   1.2000e+00   1.1400e+00   1.2718e+00
   3.8000e-10   1.2000e+00   1.1400e+00   1.2711e+00
   3.8135e-10   1.2000e+00   1.1400e+00   1.2702e+00
   3.8404e-10   1.2000e+00   1.1400e+00   1.2680e+00
   3.8944e-10   1.2000e+00   1.1400e+00   1.2610e+00
   3.9788e-10   1.2000e+00   1.1400e+00   1.2442e+00
   4.0800e-10   1.2000e+00   1.1400e+00   1.2121e+00
   4.1857e-10   1.1999e+00   1.1400e+00   1.1593e+00
   4.2000e-10   1.1999e+00   1.1400e+00   1.1505e+00
   4.2171e-10   1.1999e+00   1.1400e+00   1.1393e+00
   4.2514e-10   1.1999e+00   1.1400e+00   1.1162e+00
   4.3200e-10   1.1999e+00   1.1400e+00   1.0666e+00
   4.4572e-10   1.1997e+00   1.1400e+00   9.6812e-01
   4.5000e-10   1.1997e+00   1.1400e+00   9.4431e-01
   4.6572e-10   1.1999e+00   1.1400e+00   8.5682e-01
   4.7000e-10   1.2000e+00   1.1400e+00   8.4265e-01
   4.8495e-10   1.2021e+00   1.1400e+00   7.9312e-01
   4.9000e-10   1.2028e+00   1.1400e+00   7.8334e-01
   5.0495e-10   1.2078e+00   1.1400e+00   7.5436e-01
   5.1000e-10   1.2094e+00   1.1400e+00   7.4793e-01
   5.2495e-10   1.2120e+00   1.1400e+00   7.2886e-01
   5.2686e-10   1.2123e+00   1.1400e+00   7.2715e-01
   5.4442e-10   1.2012e+00   1.1400e+00   7.1129e-01
   5.4495e-10   1.2004e+00   1.1400e+00   7.1080e-01
   5.6159e-10   1.1753e+00   1.1400e+00   6.9970e-01
   5.6495e-10   1.1689e+00   1.1400e+00   6.9745e-01
   5.7417e-10   1.1514e+00   1.1400e+00   6.9284e-01
   5.8495e-10   1.1268e+00   1.1400e+00   6.8744e-01
   5.8737e-10   1.1213e+00   1.1400e+00   6.8652e-01
   6.0194e-10   1.0736e+00   1.1399e+00   6.8100e-01
   6.0495e-10   1.0598e+00   1.1399e+00   6.7986e-01
   6.1688e-10   1.0054e+00   1.1399e+00   6.7643e-01
   6.2495e-10   9.6355e-01   1.1399e+00   6.7411e-01
   6.3612e-10   9.0571e-01   1.1398e+00   6.7168e-01
   6.4495e-10   8.6569e-01   1.1398e+00   6.6975e-01
   6.5000e-10   8.4284e-01   1.1398e+00   6.6891e-01
   6.5605e-10   8.1545e-01   1.1398e+00   6.6791e-01
   6.6495e-10   7.8819e-01   1.1399e+00   6.6644e-01
   6.7000e-10   7.7274e-01   1.1399e+00   6.6580e-01
   6.7605e-10   7.5423e-01   1.1403e+00   6.6504e-01
   6.8495e-10   7.3778e-01   1.1408e+00   6.6392e-01
   6.9000e-10   7.2845e-01   1.1411e+00   6.6344e-01
   6.9605e-10   7.1728e-01   1.1420e+00   6.6287e-01
   7.0495e-10   7.0681e-01   1.1434e+00   6.6202e-01
   7.1000e-10   7.0087e-01   1.1442e+00   6.6165e-01
   7.1605e-10   6.9376e-01   1.1458e+00   6.6122e-01
   7.2495e-10   6.8654e-01   1.1480e+00   6.6057e-01
   7.3000e-10   6.8245e-01   1.1493e+00   6.6030e-01
   7.3605e-10   6.7755e-01   1.1504e+00   6.5997e-01
   7.4495e-10   6.7232e-01   1.1519e+00   6.5948e-01
   7.5000e-10   6.6935e-01   1.1528e+00   6.5927e-01
   7.5605e-10   6.6580e-01   1.1510e+00   6.5902e-01
   7.7000e-10   6.5969e-01   1.1469e+00   6.5849e-01
   7.7605e-10   6.5705e-01   1.1414e+00   6.5830e-01
   7.9000e-10   6.5243e-01   1.1287e+00   6.5790e-01
   7.9605e-10   6.5043e-01   1.1211e+00   6.5776e-01
   8.0695e-10   6.4769e-01   1.1073e+00   6.5751e-01
   8.1605e-10   6.4540e-01   1.0947e+00   6.5734e-01
   8.2433e-10   6.4380e-01   1.0832e+00   6.5720e-01
   8.3605e-10   6.4155e-01   1.0660e+00   6.5703e-01
   8.4237e-10   6.4062e-01   1.0568e+00   6.5695e-01
   8.5605e-10   6.3860e-01   1.0343e+00   6.5679e-01
   8.5807e-10   6.3837e-01   1.0310e+00   6.5677e-01
   8.7352e-10   6.3663e-01   1.0005e+00   6.5664e-01
   8.7605e-10   6.3634e-01   9.9439e-01   6.5662e-01
   8.8730e-10   6.3537e-01   9.6708e-01   6.5653e-01
   8.9605e-10   6.3461e-01   9.4098e-01   6.5648e-01
   9.0296e-10   6.3415e-01   9.2033e-01   6.5644e-01
   9.1605e-10   6.3328e-01   8.7590e-01   6.5638e-01
   9.1931e-10   6.3312e-01   8.6481e-01   6.5637e-01
   9.3931e-10   6.3214e-01   7.9742e-01   6.5629e-01
   9.5931e-10   6.3139e-01   7.3973e-01   6.5623e-01
   9.7931e-10   6.3082e-01   6.9562e-01   6.5619e-01
   9.9931e-10   6.3038e-01   6.6456e-01   6.5616e-01
   1.0193e-09   6.3004e-01   6.4399e-01   6.5614e-01
   1.0393e-09   6.2978e-01   6.3044e-01   6.5612e-01
   1.0593e-09   6.2958e-01   6.2121e-01   6.5610e-01
   1.0793e-09   6.2943e-01   6.1471e-01   6.5609e-01
   1.0993e-09   6.2931e-01   6.1000e-01   6.5608e-01
   1.1193e-09   6.2922e-01   6.0654e-01   6.5608e-01
   1.1393e-09   6.2915e-01   6.0396e-01   6.5607e-01
   1.1593e-09   6.2910e-01   6.0202e-01   6.5607e-01
   1.1793e-09   6.2906e-01   6.0055e-01   6.5607e-01
   1.1993e-09   6.2903e-01   5.9944e-01   6.5607e-01
   1.2193e-09   6.2901e-01   5.9859e-01   6.5606e-01
   1.2393e-09   6.2899e-01   5.9795e-01   6.5606e-01
   1.2593e-09   6.2897e-01   5.9746e-01   6.5606e-01
   1.2793e-09   6.2896e-01   5.9708e-01   6.5606e-01
   1.2993e-09   6.2895e-01   5.9679e-01   6.5606e-01
   1.3393e-09   6.2894e-01   5.9641e-01   6.5606e-01
   1.3793e-09   6.2894e-01   5.9618e-01   6.5606e-01
   1.4393e-09   6.2893e-01   5.9601e-01   6.5606e-01
   1.5993e-09   6.2893e-01   5.9588e-01   6.5606e-01
   2.1000e-09   6.2893e-01   5.9586e-01   6.5606e-01
|
[Algorithmic Model]
Executable Linux_gcc_64 sst_tx_ami.so sst_tx.ami
[End Algorithmic Model]
|
[End]
