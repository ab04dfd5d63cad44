# Written by tclsh siret/siret.tcl datasheet from targets/gc2t_85c.target, sizes/gc2t_85c.tcl and signoff/gc2t_85c.toml; do not edit
name: gc2t_85c_bit
description: "2T gain cell of SIRET for 85 C, 1.2 V and 10 us retention"
PDK: ihp-sg13g2
cace_format: 5.2
authorship: {}
paths:
  root: ..
  schematic: cells
  layout: build/gds
  netlist: build/cace/netlist
  runs: build/cace/runs
  templates: benches/gc2t_85c/cace
pins:
  WWL:
    description: "Write wordline, active low: VWWL_ON writes, VDD holds. It must return to VDD with an edge of 1 ns from 10% to 90% or slower, the condition of the disturb figures. A faster return steps a held 1 further, and a much faster one misses the disturb row."
    direction: input
    type: signal
    Vmin: -1.2
    Vmax: 1.2
  WBL:
    description: "Write bitline, held still while its column is read"
    direction: input
    type: signal
    Vmin: 0
    Vmax: 1.2
  RWL:
    description: "Read wordline, active high"
    direction: input
    type: signal
    Vmin: 0
    Vmax: 1.2
  RBL:
    description: "Read bitline, pre-discharged to 0 V; it rises when the cell holds 0"
    direction: output
    type: signal
    Vmin: 0
    Vmax: 1.2
  VDD:
    description: "Supply and n-well of both devices"
    direction: inout
    type: power
    Vmin: 0
    Vmax: 1.2
default_conditions:
  vdd:
    display: Supply (V)
    typical: 1.2
  corner:
    display: Corner
    typical: tt
  temperature:
    display: Temperature (C)
    typical: 85
  mismatch:
    display: Mismatch models
    description: "suffix of the kit's model sections"
    typical: ''
  seed:
    display: Mismatch seed
    typical: 1
parameters:
  retention:
    display: "retention"
    description: "Retention at 85 C: hold time after a write until the read-bitline difference between a stored 1 and a stored 0, 5 ns after the read wordline asserts, falls below 100 mV; write bitline held at the opposite level during hold"
    spec:
      t_ret:
        display: "retention"
        unit: us
        minimum:
          value: 10
    tool:
      ngspice:
        template: bit_retention.sch
        format: ascii
        suffix: .data
        variables: ["t_ret", "t_ret_us"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["tt", "ss", "ff", "sf", "fs"]
      temperature:
        enumerate: [85]
  retention_mc:
    display: "retention_mc"
    description: "Retention at 85 C over 40 mismatch samples, every sample"
    spec:
      t_ret:
        display: "retention_mc"
        unit: us
        minimum:
          value: 10
      t_ret_us:
        display: "retention_mc as plotted"
        minimum:
          value: 10
          fail: false
    tool:
      ngspice:
        template: bit_retention.sch
        format: ascii
        suffix: .data
        variables: ["t_ret", "t_ret_us"]
        spiceinit_path: cace/spiceinit
        collate: seed
    conditions:
      corner:
        enumerate: ["tt"]
      temperature:
        enumerate: [85]
      mismatch:
        enumerate: ["_mismatch"]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
    variables:
      t_ret_us:
        display: "retention_mc"
        unit: us
    plot:
      retention_mc_histogram:
        type: histogram
        xaxis: t_ret_us
        title: "retention_mc over 40 mismatch samples at tt and 85 C"
        suffix: .png
        limits: true
  retention_100:
    display: "retention_100"
    description: "Retention at 85 C, stretch goal"
    spec:
      t_ret:
        display: "retention_100"
        unit: us
        minimum:
          value: 100
          fail: false
    tool:
      ngspice:
        template: bit_retention.sch
        format: ascii
        suffix: .data
        variables: ["t_ret", "t_ret_us"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["tt", "ss", "ff", "sf", "fs"]
      temperature:
        enumerate: [85]
  write:
    display: "write"
    description: "Write to 90%, at -40 C and 85 C: write wordline asserted with a 0.2 ns edge, from 50% of its swing until the storage node has covered 90% of the way from the opposite level to the write-bitline level, slower of writing 1 and 0"
    spec:
      t_write:
        display: "write"
        unit: ns
        maximum:
          value: 2
    tool:
      ngspice:
        template: bit_write.sch
        format: ascii
        suffix: .data
        variables: ["t_write1", "t_write0", "t_write", "dv1", "dv0", "dv_wwl", "t_write1_ns", "t_write0_ns", "t_write_ns", "dv1_mv", "dv0_mv", "dv_wwl_mv"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["ss"]
      temperature:
        enumerate: [-40, 85]
  write_mc:
    display: "write_mc"
    description: "Write to 90% at the slow corner, -40 C and 85 C, over 40 mismatch samples, every sample"
    spec:
      t_write:
        display: "write_mc"
        unit: ns
        maximum:
          value: 2
    tool:
      ngspice:
        template: bit_write.sch
        format: ascii
        suffix: .data
        variables: ["t_write1", "t_write0", "t_write", "dv1", "dv0", "dv_wwl", "t_write1_ns", "t_write0_ns", "t_write_ns", "dv1_mv", "dv0_mv", "dv_wwl_mv"]
        spiceinit_path: cace/spiceinit
        collate: seed
    conditions:
      corner:
        enumerate: ["ss"]
      temperature:
        enumerate: [-40, 85]
      mismatch:
        enumerate: ["_mismatch"]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
  read:
    display: "read"
    description: "Read, at -40 C and 85 C: read wordline asserted with a 0.2 ns edge, from 50% of its swing until the read bitline of a 16-cell column has moved 100 mV from its precharge level, weaker stored level, the 15 other cells holding the data that opposes the swing"
    spec:
      t_read:
        display: "read"
        unit: ns
        maximum:
          value: 5
    tool:
      ngspice:
        template: bit_read.sch
        format: ascii
        suffix: .data
        variables: ["t_read_a", "t_read_b", "t_read", "v_mr_gate", "t_read_a_ns", "t_read_b_ns", "t_read_ns", "v_mr_gate_v"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["tt", "ss", "ff", "sf", "fs"]
      temperature:
        enumerate: [-40, 85]
  read_mc:
    display: "read_mc"
    description: "Read to 100 mV on a 16-cell bitline, -40 C and 85 C, over 40 mismatch samples, every sample"
    spec:
      t_read:
        display: "read_mc"
        unit: ns
        maximum:
          value: 5
    tool:
      ngspice:
        template: bit_read.sch
        format: ascii
        suffix: .data
        variables: ["t_read_a", "t_read_b", "t_read", "v_mr_gate", "t_read_a_ns", "t_read_b_ns", "t_read_ns", "v_mr_gate_v"]
        spiceinit_path: cace/spiceinit
        collate: seed
    conditions:
      corner:
        enumerate: ["tt"]
      temperature:
        enumerate: [-40, 85]
      mismatch:
        enumerate: ["_mismatch"]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
  disturb:
    display: "disturb"
    description: "Write-wordline disturb, at -40 C and 85 C: size of the storage-node step when the write wordline returns to its hold level after a write, the wordline edge taking 1 ns from 10% to 90%, larger of stored 1 and 0"
    spec:
      dv_wwl:
        display: "disturb"
        unit: mV
        maximum:
          value: 150
    tool:
      ngspice:
        template: bit_write.sch
        format: ascii
        suffix: .data
        variables: ["t_write1", "t_write0", "t_write", "dv1", "dv0", "dv_wwl", "t_write1_ns", "t_write0_ns", "t_write_ns", "dv1_mv", "dv0_mv", "dv_wwl_mv"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["tt", "ss", "ff", "sf", "fs"]
      temperature:
        enumerate: [-40, 85]
  disturb_mc:
    display: "disturb_mc"
    description: "Write-wordline disturb, -40 C and 85 C, over 40 mismatch samples, every sample"
    spec:
      dv_wwl:
        display: "disturb_mc"
        unit: mV
        maximum:
          value: 150
    tool:
      ngspice:
        template: bit_write.sch
        format: ascii
        suffix: .data
        variables: ["t_write1", "t_write0", "t_write", "dv1", "dv0", "dv_wwl", "t_write1_ns", "t_write0_ns", "t_write_ns", "dv1_mv", "dv0_mv", "dv_wwl_mv"]
        spiceinit_path: cace/spiceinit
        collate: seed
    conditions:
      corner:
        enumerate: ["tt"]
      temperature:
        enumerate: [-40, 85]
      mismatch:
        enumerate: ["_mismatch"]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30, 31, 32, 33, 34, 35, 36, 37, 38, 39, 40]
  leakage:
    display: "leakage"
    description: "Storage-node hold leakage, the larger of stored 1 and 0 with the write bitline at the opposite level, printed for the datasheet"
    spec:
      i_hold:
        display: "leakage"
        unit: fA
        maximum:
          value: any
          fail: false
    tool:
      ngspice:
        template: bit_leakage.sch
        format: ascii
        suffix: .data
        variables: ["i_hold0", "i_hold1", "i_hold", "i_hold0_fa", "i_hold1_fa", "i_hold_fa"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["tt", "ss", "ff", "sf", "fs"]
      temperature:
        enumerate: [85]
  mr_stress:
    display: "mr_stress"
    description: "Gate-oxide stress of MR at the highest supply: SN minus RWL of an unselected cell holding 1 while a long read of a 0 charges the floating RBL of its 16-cell column"
    spec:
      v_mr_gate:
        display: "mr_stress"
        unit: V
        maximum:
          value: 1.5
    tool:
      ngspice:
        template: bit_read.sch
        format: ascii
        suffix: .data
        variables: ["t_read_a", "t_read_b", "t_read", "v_mr_gate", "t_read_a_ns", "t_read_b_ns", "t_read_ns", "v_mr_gate_v"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["tt", "ss", "ff", "sf", "fs"]
      temperature:
        enumerate: [-40, 85]
      vdd:
        enumerate: [1.32]
  wave_write:
    display: "wave_write"
    description: "Write of 1 and then 0 at ss and -40 C"
    tool:
      ngspice:
        template: bit_write_wave.sch
        format: ascii
        suffix: .data
        variables: [null, "time_ns", "wwl", "wbl", "sn"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["ss"]
      temperature:
        enumerate: [-40]
    variables:
      time_ns:
        display: Time
        unit: ns
      wwl:
        display: "WWL"
        unit: V
      wbl:
        display: "WBL"
        unit: V
      sn:
        display: "SN"
        unit: V
    plot:
      wave_write:
        type: xyplot
        xaxis: time_ns
        yaxis: ["wwl", "wbl", "sn"]
        title: "Write of 1 and then 0 at ss and -40 C"
        suffix: .png
        grid: true
  wave_read:
    display: "wave_read"
    description: "Write, 10 ns hold and read of a stored 1 and a stored 0 at ss and -40 C"
    tool:
      ngspice:
        template: bit_retention_read.sch
        format: ascii
        suffix: .data
        variables: [null, "time_ns", "rwl", "rbl1", "rbl0"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["ss"]
      temperature:
        enumerate: [-40]
    variables:
      time_ns:
        display: Time
        unit: ns
      rwl:
        display: "RWL"
        unit: V
      rbl1:
        display: "RBL, stored 1"
        unit: V
      rbl0:
        display: "RBL, stored 0"
        unit: V
    plot:
      wave_read:
        type: xyplot
        xaxis: time_ns
        yaxis: ["rwl", "rbl1", "rbl0"]
        title: "Write, 10 ns hold and read of a stored 1 and a stored 0 at ss and -40 C"
        suffix: .png
        grid: true
  wave_hold:
    display: "wave_hold"
    description: "Storage node over a hold of 100 times the target retention at ff and 85 C"
    tool:
      ngspice:
        template: bit_retention_hold.sch
        format: ascii
        suffix: .data
        variables: [null, "time_us", "sn1", "sn0"]
        spiceinit_path: cace/spiceinit
    conditions:
      corner:
        enumerate: ["ff"]
      temperature:
        enumerate: [85]
    variables:
      time_us:
        display: Time
        unit: us
      sn1:
        display: "SN, stored 1"
        unit: V
      sn0:
        display: "SN, stored 0"
        unit: V
    plot:
      wave_hold:
        type: semilogx
        xaxis: time_us
        yaxis: ["sn1", "sn0"]
        title: "Storage node over a hold of 100 times the target retention at ff and 85 C"
        suffix: .png
        grid: true