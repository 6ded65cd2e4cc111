# Design review

The review table, with every finding of the plan's two reviews, its fix and the run that shows its state,
is kept in doc/design_review.rst.
