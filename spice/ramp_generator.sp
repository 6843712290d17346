* Oloramp shared ramp generator

* Every amplifier's inverting input is a port of its cell and is joined to its own
* output here, so that the stability bench can open each loop at a gate.

.subckt ramp_generator VDD VSS IBIAS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 RUN
+ RAMP0 RAMP1 RAMP2 RAMP3

* INTEGRATOR AND STRING
Xsource VDD VSS IBIAS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 RUN tap0 sum sum
+ top_source ramp_source
Xstring VDD VSS IBIAS VREF top tap0 tap1 tap2 replica replica ramp_string

* BUFFERS
Xbuffer0 VDD VSS IBIAS tap0_in out0 out0 ramp_buffer_p
Xbuffer1 VDD VSS IBIAS tap1_in out1 out1 ramp_buffer_p
Xbuffer2 VDD VSS IBIAS tap2_in out2 out2 ramp_buffer_n
Xbuffer3 VDD VSS IBIAS top_in out3 out3 ramp_buffer_n

* WIRING
Xwires VSS top_source top tap0 tap0_in tap1 tap1_in tap2 tap2_in top_in out0 out1 out2 out3
+ RAMP0 RAMP1 RAMP2 RAMP3 ramp_wires

.ends ramp_generator

* Estimated tap and bus-trunk wiring. The 20 pF column buses are not included.
.subckt ramp_wires VSS top_source top tap0 tap0_in tap1 tap1_in tap2 tap2_in top_in out0 out1
+ out2 out3 ramp0 ramp1 ramp2 ramp3

* TOP OF THE STRING
Rtop top_source top 5
Ctop_source top_source VSS 350f $ integrating capacitor bottom plate, 16 pF of MIM on metal 3
Ctop top VSS 30f

* TAPS TO BUFFER INPUTS
Rtap0 tap0 tap0_in 20
Rtap1 tap1 tap1_in 20
Rtap2 tap2 tap2_in 20
Rtap3 top top_in 20
Ctap0 tap0 VSS 50f
Ctap1 tap1 VSS 30f
Ctap2 tap2 VSS 30f
Ctap0_in tap0_in VSS 30f
Ctap1_in tap1_in VSS 30f
Ctap2_in tap2_in VSS 30f
Ctap3_in top_in VSS 30f

* BUS TRUNKS
Rbus0 out0 ramp0 10
Rbus1 out1 ramp1 10
Rbus2 out2 ramp2 10
Rbus3 out3 ramp3 10
Cout0 out0 VSS 150f $ Miller capacitor bottom plate and trunk
Cout1 out1 VSS 150f
Cout2 out2 VSS 150f
Cout3 out3 VSS 150f
Cbus0 ramp0 VSS 100f
Cbus1 ramp1 VSS 100f
Cbus2 ramp2 VSS 100f
Cbus3 ramp3 VSS 100f

.ends ramp_wires
