* charge gains of LINE_H (delta-vbe units) and of LINE_Z (vbe units) at every pointer position of both bit
* values, written to gains.txt for the post script
* a deck sets gain_nodes, the nodes to keep, gain_output, the expression whose magnitude is the gain, and
* op_check, a condition on the operating point of each solve (plot op1, which keepopinfo writes before each
* small-signal solve), in a control section ahead of this file; a solve whose operating point fails it stops
* the run with an error, because its gain would not be that of the circuit's operating point
.control
option keepopinfo
* where gmin and source stepping both fail, ngspice falls back to a transient and keeps its last point as
* the operating point; its default 10 us leaves the summing nodes and TOP, which 1 Gohm holds at dc with a
* few pF, far from dc (failures note, array bench with the integrator). 30 ms is about ten of their time
* constants; the first three entries keep the plain iteration, gmin stepping and source stepping first
optran 1 1 1 10u 30m 0
* only the output nodes are kept, and every plot is freed after its row is written, because
* 96 solves with all nodes kept took about 1.4 GB
save $gain_nodes
echo "bit pointer delta vbe" > gains.txt
foreach bitvalue 0 1
  foreach pointer 0 1 2 3 4 5 6 7 8 9 10 11
    alter vbit dc = $bitvalue
    alter vpointer dc = $pointer
    alter @vac_h[acmag] = 1
    alter @vac_z[acmag] = 0
    ac lin 1 10k 10k
    if not ($op_check)
      echo "error: operating point of the LINE_H solve at bit $bitvalue, pointer $pointer fails: $op_check"
      quit 1
    end
    let delta = mag($gain_output)
    set delta_text = "$&delta"
    destroy all
    alter @vac_h[acmag] = 0
    alter @vac_z[acmag] = 1
    ac lin 1 10k 10k
    if not ($op_check)
      echo "error: operating point of the LINE_Z solve at bit $bitvalue, pointer $pointer fails: $op_check"
      quit 1
    end
    let vbe = mag($gain_output)
    echo "$bitvalue $pointer $delta_text $&vbe" >> gains.txt
    destroy all
  end
end
.endc
