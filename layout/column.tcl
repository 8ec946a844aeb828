# Column layout: 16 bitcells over the header, precharge and write driver, and sense amplifier
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/column.tcl

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here periphery.tcl]

load column -quiet
snap internal

# periphery rows from the bottom up: sense amplifier, prech_write, header
set rows {
    {nmos VSS {tap sense.MSNA sense.MFA sense.MES ~sense.MFB ~sense.MSNB sense.MQN tap}}
    {pmos VDDL {tap sense.MSPA ~sense.MSPB sense.MQP tap}}
    {nmos VSS {tap sense.MKNL sense.MSZ sense.MEL ~sense.MSO ~sense.MKNR tap}}
    {pmos VDD {tap sense.MOPL sense.MLPL sense.MRL ~sense.MRR ~sense.MLPR ~sense.MOPR tap}}
    {nmos VSS {tap sense.MONL sense.MLNL sense.MT ~sense.MLNR ~sense.MONR tap}}
    {pmos VDD {tap sense.MKPL sense.MIL sense.MILH ~sense.MIRH ~sense.MIR ~sense.MKPR tap}}
    {nmos VSS {tap prech.MDL prech.MWL ~prech.MWR ~prech.MDR prech.MDN tap}}
    {pmos VDD {tap prech.MKL prech.MPL prech.MEQ ~prech.MPR ~prech.MKR prech.MDP tap}}
    {nmos VSS {tap header.MCN header.MCS header.MNA header.MNH header.MGN header.MRS header.MRS2 tap}}
    {pmos VDD {tap header.MCH header.MCA header.MIA header.MIH header.MH header.MGP header.MSH tap}}
}
set ports {PCHB WEN D AST SAE HOLD HOLDB Q VDD VDDP VDDL VSS}

periphery::read_netlist [file join $root spice column.sp] [file join $root build cells]
set array_lines {{BL -0.6 metal2} {BLB 0.6 metal2} {VDDC 0.0 metal3} {VSS -1.4 metal3} {VDD 1.4 metal3}}
set pairs {BL BLB sense.sl sense.slb sense.zero sense.one sense.ql sense.qlb sense.na sense.nb}
set extent [periphery::build $rows $array_lines $ports $pairs {header.CA 8 1.0} -0.8]
puts "periphery extent: $extent"

select top cell
drc check
drc catchup
set errors [drc listall why]
puts "drc: [llength $errors] rules broken"
foreach {rule boxes} $errors { puts "  $rule: [llength $boxes] [lrange $boxes 0 2]" }
file mkdir [file join $root build layout]
cd [file join $root build layout]
save column
gds write column
quit -noprompt
