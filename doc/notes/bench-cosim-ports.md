# Sequencer outputs lost in co-simulation

The first top bench ran the sequencer through d_cosim with one 66-bit output vector. Every
output stayed low, and the analog blocks never saw the sequence.

- Cause: ngspice's Icarus bridge passes at most 32 bits a port. A 33-bit port stalled the
  simulation, and ports of 63 and 64 bits left every output at zero. A second d_cosim instance
  of the same model is refused ("This VVP simulation has already run and can not be reused"),
  so splitting the vector over two instances does not work either.
- Fix: `rtl/caldac_seq_cosim.sv` gives the outputs as five ports of 32 bits or fewer, and the
  deck lists the outputs in port order, most significant bit first.
- Checked with a shift register of 31, 32, 33, 63 and 64 output bits, and with three 22-bit
  ports (66 bits in all), in plain ngspice runs outside the project.
