"""The loop model with the RTL in it: a cocotb plant (architecture, section
Model). The model drives the logic's inputs ref, fb, lo, hi, up_late and
dn_late from its edges and reads the logic's outputs band, p, n, mmd_rst,
cp_en, park, parkb and bias_en, edge by edge.

CONTRACT (written before the implementation; the logic bench, the model bench
and the model are built against it):

    plant = Plant(dut, params, temp_c=None, ref_phase_s=0.0)
        dut     the cocotb handle of the logic's top module zarin_logic
        params  a model.params.LoopParams (plan_params() in the logic bench)
        temp_c  die temperature, degC (default params.temp_nominal); a float,
                or a function of the simulation time in seconds
    plant.start()            starts the plant as a cocotb task: from now on it
                             toggles ref at 25 MHz and drives fb, lo, hi,
                             up_late, dn_late; it never writes the logic's own
                             inputs rst_n, en, we, addr, wdata (the test does)
    await plant.until(t_s)   waits until simulation time t_s (seconds)
    plant.stop()

    Knobs, read by the plant at every edge, set by a test at any time:
        plant.temp_c          as above
        plant.ref_on          True: REF toggles; False: REF stops low (loss of reference)
        plant.fb_override_hz  None: FB comes from the divider; a number: FB is
                              driven as a free square wave at that frequency
                              (the search's counter against a fixed FB, review R1)
        plant.i_leak          extra constant current into Vctr, A (a standing
                              phase error of i_leak / (N Iu) x 40 ns)
        plant.f_scale         multiplies every f(band, V, T): 0.5 or 2.0 make a
                              target that no band reaches
        plant.phase_step(t_s, step_s)   REF edges from t_s on come step_s late

    Records, one entry per REF rising edge while REF runs (lists of equal length):
        plant.rec["t"]        time of the REF edge, s
        plant.rec["theta"]    t_fb,k - t_ref,k, s (the pairing of the
                              specification, Figures, loop; nan while the loop is open)
        plant.rec["vctr"]     Vctr, V
        plant.rec["band"], ["lock"], ["lol"], ["cp_en"], ["park"], ["bias_en"]
                              the logic's outputs read after that edge (the
                              status register's RANGE_ERR and NERR are read by
                              the test through addr and rdata)
    plant.slips(t_from)       cycle slips after t_from: |theta_k| >= 40 ns
    plant.lock_time()         time of LOCK's first rise, s (None if never)

The logic's top module is zarin_logic with the ports of the architecture
(section Logic): ref rst_n en we addr[1:0] wdata[7:0] rdata[7:0] fb lo hi
up_late dn_late -> band[4:0] p[3:0] n[4:0] mmd_rst cp_en park parkb bias_en
lock lol.
"""
