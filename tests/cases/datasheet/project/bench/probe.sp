* probe: a stand-in bench deck that the report lists as an input
.end
