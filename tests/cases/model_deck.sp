model_deck: the deck's own title
* ----------------------------------------------------------------------
* model_deck.sp
* Deck of the model bench's composition tests
* ----------------------------------------------------------------------

.include model_include/cells.spice

Xtop a b kept
.model sequencer_model d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/cosim/sequencer.vvp"]

.end
