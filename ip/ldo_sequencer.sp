* ldo_sequencer co-simulation view

.subckt ldo_sequencer vddl vss clk pd boost ready

* Input bridge
* Thresholds stay inside 0.3 and 0.7 of vddl over its whole range (0.40 V at
* 1.32 V, 0.76 V at 1.08 V). Levels between them are unknown and leave the
* logic input unchanged.
Ainput [pd clk] [dpd dclk] seq_input
.model seq_input adc_bridge in_low=0.45 in_high=0.7

* Sequencer logic
* The first node of each vector is its most significant bit (in_bits[1] = pd,
* out_bits[1] = boost).
Alogic [dpd dclk] [dboost dready] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq/ldo_sequencer_cosim.so"

* Output bridge
* The bridge swings a fixed 1.2 V. The first inverter of each buffer restores
* the vddl level.
Aoutput [dboost dready] [boost_dac ready_dac] seq_output
.model seq_output dac_bridge out_low=0 out_high=1.2 t_rise=2n t_fall=2n

* Boost buffer
Xboost_n1 boost_inv boost_dac vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ minimum 3.3 V NMOS length
Xboost_p1 boost_inv boost_dac vddl vddl sg13_hv_pmos w=1.5u l=0.4u ng=1  $ minimum 3.3 V PMOS length, 2.5x NMOS width for equal edges
Xboost_n2 boost_drv boost_inv vss vss sg13_hv_nmos w=1.8u l=0.45u ng=1  $ 3x first stage to drive the wire and the bias block gates
Xboost_p2 boost_drv boost_inv vddl vddl sg13_hv_pmos w=4.5u l=0.4u ng=1  $ 2.5x its NMOS for equal edges

* Ready buffer
Xready_n1 ready_inv ready_dac vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1  $ minimum 3.3 V NMOS length
Xready_p1 ready_inv ready_dac vddl vddl sg13_hv_pmos w=1.5u l=0.4u ng=1  $ minimum 3.3 V PMOS length, 2.5x NMOS width for equal edges
Xready_n2 ready_drv ready_inv vss vss sg13_hv_nmos w=1.8u l=0.45u ng=1  $ 3x first stage to drive the macro pin and its route
Xready_p2 ready_drv ready_inv vddl vddl sg13_hv_pmos w=4.5u l=0.4u ng=1  $ 2.5x its NMOS for equal edges

* Output wires
* The routes to the bias block and to the pin are metal, so plain resistors
* stand for them rather than rhigh.
Rboost_wire boost_drv boost 100
Rready_wire ready_drv ready 100

* Wire loads
Xwire_vddl vddl vss cparasitic c=2f
Xwire_clk clk vss cparasitic c=2f
Xwire_pd pd vss cparasitic c=2f
Xwire_boost_dac boost_dac vss cparasitic c=2f
Xwire_boost_inv boost_inv vss cparasitic c=2f
Xwire_boost_drv boost_drv vss cparasitic c=2f
Xwire_boost boost vss cparasitic c=2f
Xwire_ready_dac ready_dac vss cparasitic c=2f
Xwire_ready_inv ready_inv vss cparasitic c=2f
Xwire_ready_drv ready_drv vss cparasitic c=2f
Xwire_ready ready vss cparasitic c=2f

.ends ldo_sequencer
