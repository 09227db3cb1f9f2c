# Replica capacitor read by integrating a current spike

The convert bench first read the corner's DAC capacitance by integrating the current of a
stepped source into a replica cap_cmim. The integral depended on the time step (351.4 fF with a
50 ps maximum step, 349.7 fF with 200 ps), so the check that the replica reads its typical value at
tt_1p20V_27C failed when the step changed. The replica is now charged by 1 uA for 100 ns from a
current source and its voltage is read, which gives 348.99 fF at either step.
