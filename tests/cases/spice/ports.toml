# outputs of the PORTS case for erva.lef.pins; EN drives a drain of its own but is an input
[function]
Y = "!A"
Z = "A"
