.subckt outbuf VDD VDD_VCO VSS IN EN RSTB CKDIV CLKOUT

* INPUT STAGE AND LEVEL SHIFTER
* They are a cell of their own, so that the benches that load the ring with them alone hold the
* same devices as outbuf.
Xfront VDD VDD_VCO VSS IN clk_ls outbuf_front

* DIVIDER CLOCK
Ndv1_p div_b clk_ls VDD VDD pmos_lvt l=20n nfin=2 ; fanout of about 3
Ndv1_n div_b clk_ls VSS VSS nmos_lvt l=20n nfin=2 ; fanout of about 3
Ndv2_p CKDIV div_b VDD VDD pmos_lvt l=20n nfin=6 ; drives twelve clocked divider gates
Ndv2_n CKDIV div_b VSS VSS nmos_lvt l=20n nfin=5 ; drives twelve clocked divider gates

* GATE CLOCKS
Nck1_p clk_b clk_ls VDD VDD pmos_lvt l=20n nfin=2 ; fanout of about 3
Nck1_n clk_b clk_ls VSS VSS nmos_lvt l=20n nfin=2 ; fanout of about 3
Nck2_p clk clk_b VDD VDD pmos_lvt l=20n nfin=4 ; drives the output nand and slave clocks
Nck2_n clk clk_b VSS VSS nmos_lvt l=20n nfin=3 ; drives the output nand and slave clocks
Nck3_p clk_n clk VDD VDD pmos_lvt l=20n nfin=2 ; slave clock complement
Nck3_n clk_n clk VSS VSS nmos_lvt l=20n nfin=2 ; slave clock complement
* The master runs two inverters behind the slave. At the rising edge the slave is shut
* before the master opens, so the enable can never race through while the output is high.
Nck4_p mclk clk_n VDD VDD pmos_lvt l=20n nfin=1 ; master clock, delay only
Nck4_n mclk clk_n VSS VSS nmos_lvt l=20n nfin=1 ; master clock, delay only
Nck5_p mclk_n mclk VDD VDD pmos_lvt l=20n nfin=1 ; master clock complement
Nck5_n mclk_n mclk VSS VSS nmos_lvt l=20n nfin=1 ; master clock complement

* RETIMING FLIP-FLOP
* falling-edge master-slave, static, cleared by RSTB
Nrst_p rst RSTB VDD VDD pmos_lvt l=20n nfin=1 ; clear line, not timing critical
Nrst_n rst RSTB VSS VSS nmos_lvt l=20n nfin=1 ; clear line, not timing critical

Nmt_n EN mclk master VSS nmos_lvt l=20n nfin=1 ; master pass gate, open while clk is high
Nmt_p EN mclk_n master VDD pmos_lvt l=20n nfin=1 ; master pass gate, open while clk is high
Nmf1_p master_n master VDD VDD pmos_lvt l=20n nfin=1 ; master nand with RSTB
Nmf2_p master_n RSTB VDD VDD pmos_lvt l=20n nfin=1 ; master nand with RSTB
Nmf1_n master_n master mf VSS nmos_lvt l=20n nfin=2 ; two in series
Nmf2_n mf RSTB VSS VSS nmos_lvt l=20n nfin=2 ; two in series
Nmk1_p mk_p master_n VDD VDD pmos_lvt l=20n nfin=1 ; master keeper, weaker than the pass gate
Nmk2_p master mclk mk_p VDD pmos_lvt l=20n nfin=1 ; master keeper, on while clk is low
Nmk2_n master mclk_n mk_n VSS nmos_lvt l=20n nfin=1 ; master keeper, on while clk is low
Nmk1_n mk_n master_n VSS VSS nmos_lvt l=20n nfin=1 ; master keeper, weaker than the pass gate

Nst_n master_n clk_n slave_n VSS nmos_lvt l=20n nfin=1 ; slave pass gate, open while clk is low
Nst_p master_n clk slave_n VDD pmos_lvt l=20n nfin=1 ; slave pass gate, open while clk is low
Nsf1_p sf slave_n VDD VDD pmos_lvt l=20n nfin=2 ; slave nor with the clear, two in series
Nsf2_p en_ret rst sf VDD pmos_lvt l=20n nfin=2 ; slave nor with the clear, two in series
Nsf1_n en_ret slave_n VSS VSS nmos_lvt l=20n nfin=1 ; slave nor with the clear
Nsf2_n en_ret rst VSS VSS nmos_lvt l=20n nfin=1 ; slave nor with the clear
Nsk1_p sk_p en_ret VDD VDD pmos_lvt l=20n nfin=1 ; slave keeper
Nsk2_p slave_n clk_n sk_p VDD pmos_lvt l=20n nfin=1 ; slave keeper, on while clk is high
Nsk2_n slave_n clk sk_n VSS nmos_lvt l=20n nfin=1 ; slave keeper, on while clk is high
Nsk1_n sk_n en_ret VSS VSS nmos_lvt l=20n nfin=1 ; slave keeper

* OUTPUT GATE AND DRIVER
Ngt1_p gate_n clk VDD VDD pmos_lvt l=20n nfin=3 ; output nand, drives the driver's 18 fins
Ngt2_p gate_n en_ret VDD VDD pmos_lvt l=20n nfin=3 ; output nand, drives the driver's 18 fins
Ngt1_n gate_n clk gt VSS nmos_lvt l=20n nfin=5 ; two in series
Ngt2_n gt en_ret VSS VSS nmos_lvt l=20n nfin=5 ; two in series
Ndr_p CLKOUT gate_n VDD VDD pmos_lvt l=20n nfin=10 ; 20 fF of spine wire and an 8-fin inverter
Ndr_n CLKOUT gate_n VSS VSS nmos_lvt l=20n nfin=8 ; 20 fF of spine wire and an 8-fin inverter

* WIRE LOADS
Cw_div_b div_b VSS {cwire*cap_scale}
Cw_clk_b clk_b VSS {cwire*cap_scale}
Cw_clk clk VSS {cwire*cap_scale}
Cw_clk_n clk_n VSS {cwire*cap_scale}
Cw_mclk mclk VSS {cwire*cap_scale}
Cw_mclk_n mclk_n VSS {cwire*cap_scale}
Cw_rst rst VSS {cwire*cap_scale}
Cw_master master VSS {cwire*cap_scale}
Cw_master_n master_n VSS {cwire*cap_scale}
Cw_mf mf VSS {cwire*cap_scale}
Cw_mk_p mk_p VSS {cwire*cap_scale}
Cw_mk_n mk_n VSS {cwire*cap_scale}
Cw_slave_n slave_n VSS {cwire*cap_scale}
Cw_sf sf VSS {cwire*cap_scale}
Cw_en_ret en_ret VSS {cwire*cap_scale}
Cw_sk_p sk_p VSS {cwire*cap_scale}
Cw_sk_n sk_n VSS {cwire*cap_scale}
Cw_gate_n gate_n VSS {cwire*cap_scale}
Cw_gt gt VSS {cwire*cap_scale}
.ends outbuf
